* loop gain at the m0 gate from the two injections, crossover fc and phase margin pm.
* included inside the control loops of the loop bench and the model's loop run
reset
ac dec 40 10k 1g
let ia = v.xa.vt#branch
let ib = v.xb.vt#branch
let vb = v(xb.out)
let loopgain = -(ib*ib - ia*vb + ib)/(ib*ib - ia*vb)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac fc when mag=0 fall=1
meas ac phase_c find phase when mag=0 fall=1
let pm = 180 + phase_c
