comparator step delay, ramp lag and wake-up

.param offset=0
.param vt={vcm+offset}
.param tedge=100p

* supplies
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
VVSS VSS 0 0

* enable through a kit buffer
Ven en_in 0 DC {vddd} PWL(0 0 20n 0 {20n+tedge} {vddd})
Xenbuf en_in VSS VSS VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_1

* VINT held on its own 2 pF
Vint int_src 0 {vcm}
Rint int_src VINT 1k
XCint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* VSH stepped and ramped onto its 2 pF
* A 50 ohm source keeps the bench's RC (0.1 ns) out of the comparator's delay.
* Each delay is taken on a 100 mV step that ends 1.6 mV past the trip (from 98.4 mV on the other
* side), and again on a step from 16 mV, which overloads the stages less.
Vsh sh_src 0 DC {vcm} PWL(0 {vt+1.6m}
+ 200n {vt+1.6m} {200n+tedge} {vt-98.4m}
+ 300n {vt-98.4m} {300n+tedge} {vt+1.6m}
+ 400n {vt+1.6m} {400n+tedge} {vt+98.4m}
+ 500n {vt+98.4m} {500n+tedge} {vt-1.6m}
+ 600n {vt-1.6m} {600n+tedge} {vt-16m}
+ 700n {vt-16m} 860n {vt+16m}
+ 1000n {vt+16m} 1160n {vt-16m}
+ 1300n {vt-16m} {1300n+tedge} {vt+1.6m}
+ 1400n {vt+1.6m} {1400n+tedge} {vt+16m}
+ 1500n {vt+16m} {1500n+tedge} {vt-1.6m}
+ 1600n {vt-1.6m})
Vsweep sh_sweep sh_src DC 0
Rsh sh_sweep VSH 50
XCsh VSH VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* reference current, on all the time
Icmp VDDA ibias_cmp 1u

* device under test and its load
Xdut VSH VINT CMP_EN COMP ibias_cmp VDDA VSS comparator
Xload COMP VSS VSS VDDD VDDD comp_buf sky130_fd_sc_hd__buf_1

.control
save v(VDDA) v(VSH) v(VINT) v(CMP_EN) v(COMP) i(Vdda)

* find the static trip
echo "finding the trip with a DC sweep"
dc Vsweep -40m 40m 20u
let vmid = 0.5 * v(VDDA)[0]
meas dc offset_v when v(COMP)=$&vmid rise=1
set offset_value = $&offset_v
alterparam offset = $offset_value
reset

* step, ramp and wake-up transient
echo "running the step and ramp transient"
tran 10p 1600n
let vd = v(VSH) - v(VINT) - $offset_value
let vmid = 0.5 * v(VDDA)[0]
meas tran t_en when v(CMP_EN)=$&vmid rise=1
meas tran t_wake when v(COMP)=$&vmid rise=1
meas tran t_fall when v(COMP)=$&vmid fall=1 from=200n
meas tran t_rise when v(COMP)=$&vmid rise=1 from=300n
meas tran t_fall2 when v(COMP)=$&vmid fall=1 from=500n
meas tran t_cross_up when vd=0 rise=1 from=700n
meas tran t_lag_up when v(COMP)=$&vmid rise=1 from=700n
meas tran t_cross_down when vd=0 fall=1 from=1000n
meas tran t_lag_down when v(COMP)=$&vmid fall=1 from=1000n
meas tran t_rise_small when v(COMP)=$&vmid rise=1 from=1300n
meas tran t_fall_small when v(COMP)=$&vmid fall=1 from=1500n
meas tran i_low avg i(Vdda) from=250n to=295n
meas tran i_high avg i(Vdda) from=450n to=495n

let offset_mv = $offset_value * 1e3
let wakeup_ns = (t_wake - t_en) * 1e9
let delay_rise_ns = (t_rise - 300n - 50p) * 1e9
let delay_fall_ns = (t_fall2 - 500n - 50p) * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
let delay_small_rise_ns = (t_rise_small - 1300n - 50p) * 1e9
let delay_small_fall_ns = (t_fall_small - 1500n - 50p) * 1e9
let lag_up_ns = (t_lag_up - t_cross_up) * 1e9
let lag_down_ns = (t_lag_down - t_cross_down) * 1e9
let active_ua = -1e6 * i_low
if -1e6 * i_high > active_ua
  let active_ua = -1e6 * i_high
end

echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_small_rise_ns = $&delay_small_rise_ns"
echo "delay_small_fall_ns = $&delay_small_fall_ns"
echo "lag_up_ns = $&lag_up_ns"
echo "lag_down_ns = $&lag_down_ns"
echo "offset_mv = $&offset_mv"
echo "active_ua = $&active_ua"
echo "wakeup_ns = $&wakeup_ns"
.endc

.end
