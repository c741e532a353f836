.. ==============================================================================
.. failures.rst  design failures met, with cause and fix
.. ==============================================================================

Towpath-MDAC design failures
============================

1. Failures
-----------

Each failure below was met in a simulation of this project. The bench and
corner that showed it are named with its cause and its fix.

