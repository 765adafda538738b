* ==============================================================================
* vco.spice  Behavioural oscillator for the loop's fallback runs
* ==============================================================================

* A phase-domain view: outp carries the oscillator frequency in GHz as a
* voltage, so the run needs no time steps at 3 GHz. The frequency is the
* quadratic fitted at the loop's preset band from the transistor oscillator at
* this corner (fb_* parameters, set by the loop bench), held to the tuning
* window in which it was measured. The band pins are not read: the fit is for
* the preset band only.
.subckt vco outp outn vtune b0 b1 b2 b3 b4 ibias vdd vss
bfreq   outp   vss   v = 'fb_f0 + fb_f1*(min(max(v(vtune,vss), fb_vlo), fb_vhi) - fb_v0)
+                         + fb_f2*(min(max(v(vtune,vss), fb_vlo), fb_vhi) - fb_v0)**2'
routn   outn   vss   1k
* the varactors' charge per volt on vtune, measured at the preset vtune
cvt     vtune  vss   {fb_cvt}
* the transistor block's mirror diode, so the bias block sees its own load
xmbias  ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ as in the transistor oscillator
.ends vco
