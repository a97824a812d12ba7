* ===========================================================================
* link.spice  Level-down shifter, signal pad and level-up shifter
* ===========================================================================

.subckt link in pad core out VDD VSS

xdrv  in   pad  VDD  VSS  lsdown
xpad  pad  core VDD  VSS  sigpad
xrx   core out  VDD  VSS  lsup_v1

.ends link
