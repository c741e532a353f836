* ==============================================================================
* tian.inc  differential and common-mode return ratios, Tian probes
* ==============================================================================
* Control lines. Needs the probes vtp, vtn (outp to drvp, outn to drvn) and
* itp, itn (into drvp, drvn), all with acmag 0, and the nets sump and sumn.
* Runs four .ac sweeps, whose plots it names pdv, pdi, pcv and pci, and leaves
* loop_dm, loop_cm and loop_fb (feedback factor, magnitude) in the last.
alter vtp acmag = 1
alter vtn acmag = -1
ac dec 20 1k 10G
set pdv = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = -1
ac dec 20 1k 10G
set pdi = $curplot
alter itp acmag = 0
alter itn acmag = 0
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 20 1k 10G
set pcv = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 20 1k 10G
set pci = $curplot
alter itp acmag = 0
alter itn acmag = 0

let tv = -({$pdv}.v(drvp) - {$pdv}.v(drvn))/({$pdv}.v(outp) - {$pdv}.v(outn))
let ix = -({$pdi}.i(vtp) - {$pdi}.i(vtn))/2
let ti = (1 - ix)/ix
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$pcv}.v(drvp) + {$pcv}.v(drvn))/({$pcv}.v(outp) + {$pcv}.v(outn))
let ix = -({$pci}.i(vtp) + {$pci}.i(vtn))/2
let ti = (1 - ix)/ix
let tcm = (tv*ti - 1)/(tv + ti + 2)
let fb = mag(({$pdv}.v(sump) - {$pdv}.v(sumn))/({$pdv}.v(outp) - {$pdv}.v(outn)))
let loop_dm = tdm
let loop_cm = tcm
let loop_fb = fb
