* mdiv4q unity gain at 100 ua in each quadrant under mismatch, after calibration from a supply ramp
* and reset; one sign changes at a time, in the order ++, +-, --, -+
.include $ROOT/benches/mdiv4q/harness4q.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
iix 0 nx pwl(0 100u 21u 100u 21.5u -100u)
iiy 0 ny pwl(0 100u 17u 100u 17.5u -100u 25u -100u 25.5u 100u)
iiz 0 nz 100u

.control
set num_threads=1
save vmx#branch vmy#branch vmz#branch vmo#branch done vddl
tran 20n 29u 0 5n
meas tran vl find v(vddl) at=13u
meas tran done_level find v(done) at=13u
let cal_done = done_level gt 0.5*vl
echo "cal_done = $&cal_done"

* signed errors of the four quadrants, and the sign asymmetries of x and of y at each other sign
let err = 100*(i(vmo)*i(vmz)/(i(vmx)*i(vmy)) - 1)
meas tran ugain_pp_pct avg err from=16u to=17u
meas tran ugain_pm_pct avg err from=20u to=21u
meas tran ugain_mm_pct avg err from=24u to=25u
meas tran ugain_mp_pct avg err from=28u to=29u
let asym_x_pct = ugain_pp_pct - ugain_mp_pct
let asym_y_pct = ugain_pp_pct - ugain_pm_pct
echo "asym_x_pct = $&asym_x_pct"
echo "asym_y_pct = $&asym_y_pct"
.endc
.end
