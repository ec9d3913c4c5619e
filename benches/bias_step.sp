kq_bias loop steps: current steps into each core, then a supply step
.include cells/kq_bias.spice

* supply: ramp, then 100 mV down at 60 us
vsup vcc_src 0 pwl(0 0 10u {vdd} 60u {vdd} 60.1u {vdd-0.1})
rsup vcc_src vcc 1

* RANGE high through 1 kohm
brange range_src 0 v = v(vcc)
rrange range_src range 1k

xdut vcc 0 range ib1 ib2 ib3 kq_bias

* next-stage diodes, with ammeters
vm1 ib1 load1 0
vm2 ib2 load2 0
vm3 ib3 load3 0
xload1 load1 load1 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2 load2 load2 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload3 load3 load3 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 1 uA into the q core's clamp node at 30 us, 0.2 uA into the f core's at 45 us
* hierarchical node names reach inside xdut once ngspice flattens the netlist
istep_q 0 xdut.a_q pwl(0 0 30u 0 30.05u 1u)
istep_f 0 xdut.a_f pwl(0 0 45u 0 45.05u 0.2u)

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vcc) i(vm1) i(vm2) i(vm3) v(xdut.start) v(xdut.start_f)
tran 10n 75u
let ib2 = i(vm2)
let ib3 = i(vm3)

* q core, seen at ib3
meas tran q_before find ib3 at=29.9u
meas tran q_after find ib3 at=44.9u
let q_step = ib3 - q_before
let q_norm = q_step / (q_after - q_before)
meas tran q_peak max q_norm from=30u to=44.9u
let q_error = abs(q_norm - 1)
meas tran q_last when q_error=0.02 cross=last from=30u to=44.9u
let ib3_overshoot_pct = abs(100 * (q_peak - 1) * (q_peak gt 1))
let ib3_settle_us = (q_last - 30u) * 1e6

* f core, seen at ib2
meas tran f_before find ib2 at=44.9u
meas tran f_after find ib2 at=59.9u
let f_step = ib2 - f_before
let f_norm = f_step / (f_after - f_before)
meas tran f_peak max f_norm from=45u to=59.9u
let f_error = abs(f_norm - 1)
meas tran f_last when f_error=0.02 cross=last from=45u to=59.9u
let ib2_overshoot_pct = abs(100 * (f_peak - 1) * (f_peak gt 1))
let ib2_settle_us = (f_last - 45u) * 1e6

* supply step: ib3 deviation and the start-up node
meas tran s_before find ib3 at=59.9u
meas tran s_high max ib3 from=60u to=75u
meas tran s_low min ib3 from=60u to=75u
meas tran s_final find ib3 at=75u
let ib3_supply_peak_pct = 100 * max(s_high - s_before, s_before - s_low) / s_before
let ib3_supply_pct = abs(100 * (s_final - s_before) / s_before)
meas tran start_q_peak max v(xdut.start) from=20u to=75u
meas tran start_f_peak max v(xdut.start_f) from=20u to=75u
let start_peak_v = start_q_peak * (start_q_peak ge start_f_peak) + start_f_peak * (start_q_peak lt start_f_peak)

print ib3_overshoot_pct ib3_settle_us ib2_overshoot_pct ib2_settle_us
print ib3_supply_peak_pct ib3_supply_pct start_peak_v
.endc
.end
