* ===========================================================================
* wiring_models.spice  Binned cards of the three models, kit figures
* ===========================================================================

* nfet_01v8_lvt in two length bins, one card written as the kit writes it
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l=1 w=1
msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l={l} w={w}
.model nlowvt_model.1 nmos
+ level = 54 lmin = 3.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5E-6 version = 4.5
+ epsrox = 3.9 toxe = 4.148E-9
* + toxe = 1E-9 in a comment line is not read
+ cgso = {2.392894381E-10/sw_func_tox_lv_ratio}
+ cgdo = {2.392894381E-10/sw_func_tox_lv_ratio}
.model nlowvt_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 4.2E-7 wmax = 5E-6
+ epsrox = 3.9 toxe = 4.148E-9 cgso = 2.392894381E-10 cgdo = 2.392894381E-10
.ends sky130_fd_pr__nfet_01v8_lvt

* A model outside the table, whose cards are not read
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 5E-6
+ epsrox = 3.9 toxe = 9E-9 cgso = 1E-9 cgdo = 1E-9
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.model plowvt_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 2E-5 wmin = 4.2E-7 wmax = 1E-5
+ epsrox = 3.9 toxe = 4.23E-9
+ cgso = {2E-11/sw_func_tox_lv_ratio} cgdo = {2E-11/sw_func_tox_lv_ratio}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_03v3_nvt d g s b mult=1
.model ntvnative_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-5
+ epsrox = 3.9 toxe = 1.16E-8
+ cgso = {2.517561582E-10/sw_func_tox_hv_ratio}
+ cgdo = {2.517561582E-10/sw_func_tox_hv_ratio}
.ends sky130_fd_pr__nfet_03v3_nvt
