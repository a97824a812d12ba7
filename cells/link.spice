* ===========================================================================
* link.spice  Level-down shifter driving the signal pad
* ===========================================================================

.subckt link in pad core VDD VSS

xdrv  in   pad  VDD  VSS  lsdown
xpad  pad  core VDD  VSS  sigpad

.ends link
