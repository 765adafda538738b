* ==============================================================================
* desqo.spice  Top level of the synthesiser's analog blocks
* ==============================================================================

* The block cells come from their own files, which every deck includes first.
* Logic inputs arrive here already buffered by kit cells; refck, the divider
* clock and q leave through kit buffers toward the logic.

.subckt desqo refin c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 mc b0 b1 b2 b3 b4
+ t0 t1 t2 o0 o1 o2 o3 o4 o5 hold en
+ ck0 ck90 ck180 ck270 refck_logic divck_logic q_logic vdd vss

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------

xrefbuf  refin refck vdd vss                                 refbuf
xreflog  refck vss vss vdd vdd refck_logic                   sky130_fd_sc_hd__buf_2
xbias    en ivco idiv icp vmid vdd vss                       bias

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------

xpfd     refck fb up upb dn dnb hold vdd vss                 pfd
xcp      up upb dn dnb vtune icp t0 t1 t2 vdd vss            cp
xlpf     vtune hold vmid vss                                 lpf

* ------------------------------------------------------------------------------
* Oscillator and dividers
* ------------------------------------------------------------------------------

xvco     outp outn vtune b0 b1 b2 b3 b4 ivco vdd vss         vco
xcoil    outp outn vss                                       coil
xiqdiv   outp outn ck0 ck90 ck180 ck270 ckpre idiv vdd vss   iqdiv
xpre     ckpre held_mc divout vdd vss                        prescaler
* divout leaves for the logic's divck through a buffer like refck's, 1.7 fF on divout
xdivlog  divout vss vss vdd vdd divck_logic                  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Fractional error cancellation
* ------------------------------------------------------------------------------

xdtc     divout held_c0 held_c1 held_c2 held_c3 held_c4
+        held_c5 held_c6 held_c7 held_c8 held_c9 fb vdd vss  dtc
xbbpd    refck fb q o0 o1 o2 o3 o4 o5 vdd vss                bbpd
xqlog    q vss vss vdd vdd q_logic                           sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Code hold
* ------------------------------------------------------------------------------

* The logic changes the code and mc on refck, where the DTC's own output edge lands
* in lock. While fb lags refck the ramp is still running then, so the code and mc
* are held by latches that close from the DTC input edge to its output edge.
* The smallest kit latch is used on every line. Into c9's plate driver (about 110 fF)
* it slows that line by up to 0.9 ns. A code that reaches the plates later than it
* does in lock moves the DTC's next edge (datasheet, section 7.1).
xbusy    fb divout vss vss vdd vdd dtc_busy                  sky130_fd_sc_hd__and2b_2
xhold_c0  c0 dtc_busy vss vss vdd vdd held_c0                sky130_fd_sc_hd__dlxtn_1
xhold_c1  c1 dtc_busy vss vss vdd vdd held_c1                sky130_fd_sc_hd__dlxtn_1
xhold_c2  c2 dtc_busy vss vss vdd vdd held_c2                sky130_fd_sc_hd__dlxtn_1
xhold_c3  c3 dtc_busy vss vss vdd vdd held_c3                sky130_fd_sc_hd__dlxtn_1
xhold_c4  c4 dtc_busy vss vss vdd vdd held_c4                sky130_fd_sc_hd__dlxtn_1
xhold_c5  c5 dtc_busy vss vss vdd vdd held_c5                sky130_fd_sc_hd__dlxtn_1
xhold_c6  c6 dtc_busy vss vss vdd vdd held_c6                sky130_fd_sc_hd__dlxtn_1
xhold_c7  c7 dtc_busy vss vss vdd vdd held_c7                sky130_fd_sc_hd__dlxtn_1
xhold_c8  c8 dtc_busy vss vss vdd vdd held_c8                sky130_fd_sc_hd__dlxtn_1
xhold_c9  c9 dtc_busy vss vss vdd vdd held_c9                sky130_fd_sc_hd__dlxtn_1
xhold_mc  mc dtc_busy vss vss vdd vdd held_mc                sky130_fd_sc_hd__dlxtn_1

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------

cw_refck    refck     vss  12f
cw_fb       fb        vss  10f
cw_vtune    vtune     vss  4f
cw_outp     outp      vss  8f
cw_outn     outn      vss  8f
cw_ckpre    ckpre     vss  8f
cw_divout   divout    vss  5f
cw_up       up        vss  3f
cw_upb      upb       vss  3f
cw_dn       dn        vss  3f
cw_dnb      dnb       vss  3f
cw_busy     dtc_busy  vss  6f
cw_held_c0  held_c0   vss  3f
cw_held_c1  held_c1   vss  3f
cw_held_c2  held_c2   vss  3f
cw_held_c3  held_c3   vss  3f
cw_held_c4  held_c4   vss  3f
cw_held_c5  held_c5   vss  3f
cw_held_c6  held_c6   vss  3f
cw_held_c7  held_c7   vss  3f
cw_held_c8  held_c8   vss  3f
cw_held_c9  held_c9   vss  3f
cw_held_mc  held_mc   vss  3f

.ends desqo
