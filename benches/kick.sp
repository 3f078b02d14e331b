comparator kick on floating inputs

.param lsb=1.95m
.param direction=1
.param enable=1
.param tedge=100p

* supplies
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
VVSS VSS 0 0

* enable through a kit buffer, off again two clocks after the ramp stops
Ven en_in 0 PWL(0 0 50n 0 {50n+tedge} {enable*vddd} 230n {enable*vddd} {230n+tedge} 0)
Xenbuf en_in VSS VSS VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_1

* inputs floating on their own 2 pF
* The 1 Tohm feeds set the starting levels and move a node by only nanovolts in the run.
Vsh sh_src 0 {vcm}
Rsh sh_src VSH 1e12
XCsh VSH VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Vint int_src 0 {vcm-direction*8*lsb}
Rint int_src VINT 1e12
XCint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ramp of 11 counts at 400 nA, so VINT ends about 3 LSB past VSH
Iramp 0 VINT PWL(0 0 100n 0 {100n+tedge} {direction*400n} 210n {direction*400n} {210n+tedge} 0)

* reference current
Icmp VDDA ibias_cmp 1u

* device under test and its load
Xdut VSH VINT CMP_EN COMP ibias_cmp VDDA VSS comparator
Xload COMP VSS VSS VDDD VDDD comp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(VSH) v(VINT) v(CMP_EN) v(COMP)

* run each ramp with and without the comparator cycle; the difference is the charge left
foreach dir 1 -1
  foreach en 1 0
    alterparam direction = $dir
    alterparam enable = $en
    reset
    echo "running direction $dir enable $en"
    tran 20p 1000n
    meas tran sh0 find v(VSH) at=45n
    meas tran sh1 find v(VSH) at=95n
    meas tran int0 find v(VINT) at=45n
    meas tran int1 find v(VINT) at=95n
    meas tran int2 find v(VINT) at=225n
    meas tran int3 find v(VINT) at=400n
    meas tran int4 find v(VINT) at=1000n
    let early = int3 - int0
    let late = int4 - int0
    let wake_sh = 1e3 * (sh1 - sh0)
    let wake_int = 1e3 * (int1 - int0)
    let down_int = 1e3 * (int3 - int2)
    set early_{$dir}_{$en} = $&early
    set late_{$dir}_{$en} = $&late
    set wake_sh_{$dir}_{$en} = $&wake_sh
    set wake_int_{$dir}_{$en} = $&wake_int
    set down_int_{$dir}_{$en} = $&down_int
  end
end

setplot const
let up_wake_sh_mv = $wake_sh_1_1
let up_wake_int_mv = $wake_int_1_1
let up_down_int_mv = $down_int_1_1
let down_wake_sh_mv = $wake_sh_-1_1
let down_wake_int_mv = $wake_int_-1_1
let down_down_int_mv = $down_int_-1_1
let net_up_uv = 1e6 * ($early_1_1 - $early_1_0)
let net_up_late_uv = 1e6 * ($late_1_1 - $late_1_0)
let net_down_uv = 1e6 * ($early_-1_1 - $early_-1_0)
let net_down_late_uv = 1e6 * ($late_-1_1 - $late_-1_0)
let wake_kick_mv = max(max(abs(up_wake_sh_mv), abs(up_wake_int_mv)), max(abs(down_wake_sh_mv), abs(down_wake_int_mv)))
let net_kick_uv = max(abs(net_up_uv), abs(net_down_uv))
echo "up_wake_sh_mv = $&up_wake_sh_mv"
echo "up_wake_int_mv = $&up_wake_int_mv"
echo "up_down_int_mv = $&up_down_int_mv"
echo "down_wake_sh_mv = $&down_wake_sh_mv"
echo "down_wake_int_mv = $&down_wake_int_mv"
echo "down_down_int_mv = $&down_down_int_mv"
echo "net_up_uv = $&net_up_uv"
echo "net_down_uv = $&net_down_uv"
echo "net_up_late_uv = $&net_up_late_uv"
echo "net_down_late_uv = $&net_down_late_uv"
echo "wake_kick_mv = $&wake_kick_mv"
echo "net_kick_uv = $&net_kick_uv"
.endc

.end
