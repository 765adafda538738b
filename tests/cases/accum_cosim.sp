Accumulator acting through d_cosim at ratio 15.625
* ==============================================================================
* accum_cosim.sp  frac_accum in a transient through d_cosim
* ==============================================================================

* accum_cosim.spice is written next to this deck by desqo.cosim (frac 40960,
* k 640.0) before the run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include accum_cosim.spice

.param vdd=1.8
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}
vss  vss  0  0

* ------------------------------------------------------------------------------
* Reference clock and reset
* ------------------------------------------------------------------------------

vrefin  refin  0  pulse(0 {vdd} 10n 40p 40p 4.96n 10n)
xrefa   refin  vss vss vdd vdd refb         sky130_fd_sc_hd__inv_2
xrefb   refb   vss vss vdd vdd refck_logic  sky130_fd_sc_hd__inv_2

* Released between refck edges, as the reset synchroniser does
vrstin  rstin  0  pwl(0 0 25n 0 25.04n {vdd})
xrsta   rstin  vss vss vdd vdd rstb         sky130_fd_sc_hd__inv_2
xrstb   rstb   vss vss vdd vdd rstn_logic   sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Code and modulus loads
* ------------------------------------------------------------------------------

* An inv_1 stands in for each DTC code input and the prescaler mc input
* until those cells land.
xlmc  mc  vss vss vdd vdd lmc  sky130_fd_sc_hd__inv_1
xlc0  c0  vss vss vdd vdd lc0  sky130_fd_sc_hd__inv_1
xlc1  c1  vss vss vdd vdd lc1  sky130_fd_sc_hd__inv_1
xlc2  c2  vss vss vdd vdd lc2  sky130_fd_sc_hd__inv_1
xlc3  c3  vss vss vdd vdd lc3  sky130_fd_sc_hd__inv_1
xlc4  c4  vss vss vdd vdd lc4  sky130_fd_sc_hd__inv_1
xlc5  c5  vss vss vdd vdd lc5  sky130_fd_sc_hd__inv_1
xlc6  c6  vss vss vdd vdd lc6  sky130_fd_sc_hd__inv_1
xlc7  c7  vss vss vdd vdd lc7  sky130_fd_sc_hd__inv_1
xlc8  c8  vss vss vdd vdd lc8  sky130_fd_sc_hd__inv_1
xlc9  c9  vss vss vdd vdd lc9  sky130_fd_sc_hd__inv_1

* Wire
cw_mc  mc  0  10f
cw_c0  c0  0  10f
cw_c1  c1  0  10f
cw_c2  c2  0  10f
cw_c3  c3  0  10f
cw_c4  c4  0  10f
cw_c5  c5  0  10f
cw_c6  c6  0  10f
cw_c7  c7  0  10f
cw_c8  c8  0  10f
cw_c9  c9  0  10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 200n 0 10p
wrdata accum_cosim.txt v(refck_logic) v(mc) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc

.end
