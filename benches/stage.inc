* ==============================================================================
* stage.inc  every block of the stage, for the decks
* ==============================================================================
.include ../cells/tp_bootsw.spice
.include ../cells/tp_ota1.spice
.include ../cells/tp_ota2.spice
.include ../cells/tp_cmfb.spice
.include ../cells/tp_core.spice
.include ../cells/tp_bias.spice
.include ../cells/tp_sc.spice
.include ../cells/tp_clkgen.spice
.include ../build/tp_seq.spice
.include ../cells/towpath_mdac.spice
