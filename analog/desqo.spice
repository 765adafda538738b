* ==============================================================================
* desqo.spice  Top level of the synthesiser's analog blocks
* ==============================================================================

* The block cells come from their own files, which every deck includes first.
* Logic inputs arrive here already buffered by kit cells; refck and q leave
* through kit buffers toward the logic.

.subckt desqo refin c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 mc b0 b1 b2 b3 b4
+ t0 t1 t2 o0 o1 o2 o3 o4 o5 hold en
+ ck0 ck90 ck180 ck270 refck_logic q_logic vdd vss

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
xpre     ckpre mc divout vdd vss                             prescaler

* ------------------------------------------------------------------------------
* Fractional error cancellation
* ------------------------------------------------------------------------------

xdtc     divout c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 fb vdd vss    dtc
xbbpd    refck fb q o0 o1 o2 o3 o4 o5 vdd vss                bbpd
xqlog    q vss vss vdd vdd q_logic                           sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------

cw_refck   refck   vss  12f
cw_fb      fb      vss  10f
cw_vtune   vtune   vss  4f
cw_outp    outp    vss  8f
cw_outn    outn    vss  8f
cw_ckpre   ckpre   vss  8f
cw_divout  divout  vss  5f
cw_up      up      vss  3f
cw_upb     upb     vss  3f
cw_dn      dn      vss  3f
cw_dnb     dnb     vss  3f

.ends desqo
