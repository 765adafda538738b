* ==============================================================================
* iqdiv.spice  Behavioural divide-by-2 for the loop's fallback runs
* ==============================================================================

* A phase-domain view: inp carries the oscillator frequency in GHz, and ckpre
* carries half of it. The divider's delay is constant, so it only moves the
* static phase, which the loop takes up. The four phases stay low, since the
* loop reads none of them.
.subckt iqdiv inp inn ck0 ck90 ck180 ck270 ckpre ibias vdd vss
bhalf   ckpre  vss   v = 'v(inp,vss)/2'
r0      ck0    vss   1k
r90     ck90   vss   1k
r180    ck180  vss   1k
r270    ck270  vss   1k
* the transistor block's mirror diode, so the bias block sees its own load
xmdiode ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=12  l=1  nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58  $ as in the transistor divider
.ends iqdiv
