Pixel column read with sample and hold

.param iph=1.5n vpdhigh=1.25
.param t1=2u t2=12u

* Ramp the supplies
VDDA VDDA 0 PWL(0 0 100n {vdd})
VDDPIX VDDPIX 0 PWL(0 0 100n {vdd})
VSS VSS 0 0

* Drive the rows
VRST RST 0 PWL(0 0 200n 0 201n {vdd} 1.2u {vdd} 1.201u 0)
VRS1 RS1 0 PWL(0 0 {t1} 0 {t1+1n} {vdd} {t1+9.98u} {vdd} {t1+9.99u} 0)
VRS2 RS2 0 PWL(0 0 {t2} 0 {t2+1n} {vdd} {t2+9.98u} {vdd} {t2+9.99u} 0)

* Sequence the channel at clocks 0, 150 and 420
VCOLEN COL_EN 0 PWL(0 0 {t1} 0 {t1+0.2n} {vddd} {t1+4.2u} {vddd} {t1+4.2u+0.2n} 0
+ {t2} 0 {t2+0.2n} {vddd} {t2+4.2u} {vddd} {t2+4.2u+0.2n} 0)
VSH SH 0 PWL(0 0 {t1} 0 {t1+0.2n} {vddd} {t1+1.5u} {vddd} {t1+1.5u+0.2n} 0
+ {t2} 0 {t2+0.2n} {vddd} {t2+1.5u} {vddd} {t2+1.5u+0.2n} 0)
VSHB SH_B 0 PWL(0 {vddd} {t1} {vddd} {t1+0.2n} 0 {t1+1.5u} 0 {t1+1.5u+0.2n} {vddd}
+ {t2} {vddd} {t2+0.2n} 0 {t2+1.5u} 0 {t2+1.5u+0.2n} {vddd})
* Read a 0.2 V pixel
* Each photocurrent stops before its row is read, because the short integration stands in for a frame
XPIXP1 VDDPIX PDP1 RST RS1 COLP VSS pixel3t
XDP1 VSS PDP1 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
XPIXP2 VDDPIX PDP2 RST RS2 COLP VSS pixel3t
XDP2 VSS PDP2 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
IPHP2 PDP2 VSS PWL(0 0 1.2u 0 1.21u {iph} 11.8u {iph} 11.81u 0)
IBIASP VDDA IBIASP 250n
XBIASP COLP COL_EN IBIASP VSS colbias
XSHP COLP SH SH_B VSHP VDDA VSS samplehold
CCOLP COLP VSS 100f

* Read a dark pixel after a saturated one
XPIXD1 VDDPIX PDD1 RST RS1 COLD VSS pixel3t
XDD1 VSS PDD1 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
IPHD1 PDD1 VSS PWL(0 0 1.2u 0 1.21u 200n)
XPIXD2 VDDPIX PDD2 RST RS2 COLD VSS pixel3t
XDD2 VSS PDD2 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
IBIASD VDDA IBIASD 250n
XBIASD COLD COL_EN IBIASD VSS colbias
XSHD COLD SH SH_B VSHD VDDA VSS samplehold
CCOLD COLD VSS 100f

* Force a pixel to 0.6 V
XPIXH2 VDDPIX PDH2 VSS RS2 COLH VSS pixel3t
VPDH PDH2 0 {vpdhigh}
IBIASH VDDA IBIASH 250n
XBIASH COLH COL_EN IBIASH VSS colbias
XSHH COLH SH SH_B VSHH VDDA VSS samplehold
CCOLH COLH VSS 100f

.tran 1n 22u 0 5n

.control
let iph_now = 1.5n
let vpd_now = 1.25
let iph_last = 0
let low_last = 0
let vpd_last = 0
let high_last = 0
let high_slope = 0.85
let pass = 0

* Search the photocurrent for 0.2 V on VSH and the forced PD for 0.6 V on COL
let low_done = 0
let high_done = 0
while pass lt 8
  alterparam iph = $&iph_now
  alterparam vpdhigh = $&vpd_now
  reset
  run
  linearize v(colp) v(cold) v(vshp) v(colh) v(vshh)
  let dark_col = v(cold)[13500]
  let low_vsh = v(vshp)[13600]
  let high_col = v(colh)[13500]
  echo "pass $&pass: iph $&iph_now A gives $&low_vsh V, vpd $&vpd_now V gives $&high_col V"
  let pass = pass + 1
  let low_done = abs(low_vsh - 0.2) lt 0.2m
  let high_done = abs(high_col - 0.6) lt 1m
  if low_done and high_done
    break
  end

  * Halve a saturating photocurrent, else step by secant
  if not low_done
    if low_vsh lt 0.1
      let iph_next = iph_now / 2
    else
      if pass eq 1 or low_last lt 0.1
        let low_slope = (low_vsh - dark_col) / iph_now
      else
        let low_slope = (low_vsh - low_last) / (iph_now - iph_last)
      end
      let iph_next = iph_now + (0.2 - low_vsh) / low_slope
    end
    let iph_last = iph_now
    let low_last = low_vsh
    let iph_now = iph_next
  end
  if not high_done
    if pass gt 1
      let high_slope = (high_col - high_last) / (vpd_now - vpd_last)
    end
    let vpd_last = vpd_now
    let high_last = high_col
    let vpd_now = vpd_now + (0.6 - high_col) / high_slope
  end
end

* Measure
* Extrapolate the final level from 2.5 and 4 us back to the hold, because PD leakage keeps moving it
let low_final = v(colp)[14500] - (v(colp)[16000] - v(colp)[14500]) * 2 / 3
let dark_final = v(cold)[14500] - (v(cold)[16000] - v(cold)[14500]) * 2 / 3
let dark_v = v(cold)[13500]
let settle = 1000 * abs(v(colp)[13500] - low_final)
let settle_up = 1000 * abs(dark_v - dark_final)
if settle_up gt settle
  let settle = settle_up
end
let pedestal_low = 1000 * (v(vshp)[13600] - v(colp)[13500])
let pedestal_high = 1000 * (v(vshh)[13600] - v(colh)[13500])
let droop = 1000 * (v(vshp)[21500] - v(vshp)[13600])

* Report, unless the search failed
if not (low_done and high_done)
  echo "error: no photocurrent gives 0.2 V after $&pass passes"
  quit 1
end
echo "dark_v = $&dark_v"
echo "settle_mv = $&settle"
echo "pedestal_mv = $&pedestal_low"
echo "pedestal_mv = $&pedestal_high"
echo "droop_mv = $&droop"
.endc

.end
