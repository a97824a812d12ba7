* ===========================================================================
* sigpad.spice  Analog signal pad with dual ESD diodes
* ===========================================================================

.subckt sigpad pad core VDD VSS

* ESD clamps at the bond node
xdn   VSS  pad  sky130_fd_pr__diode_pw2nd_05v5  area=${dn_area} perim=${dn_perim}
xdp   pad  VDD  sky130_fd_pr__diode_pd2nw_05v5  area=${dp_area} perim=${dp_perim}

* Bond capacitance, one instance per unit of mim_units
xc1   pad  VSS  sky130_fd_pr__cap_mim_m3_1  w=${mim_w} l=${mim_l}
xc2   pad  VSS  sky130_fd_pr__cap_mim_m3_1  w=${mim_w} l=${mim_l}
xc3   pad  VSS  sky130_fd_pr__cap_mim_m3_1  w=${mim_w} l=${mim_l}

* Series resistor towards the core
xr    pad  core VSS  sky130_fd_pr__res_high_po_5p73  w=5.73 l=${res_l}

.ends sigpad
