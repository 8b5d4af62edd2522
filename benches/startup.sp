bias start-up from a discharged state, 1 us and 100 us supply ramps

.include spice/bias.sp

* BIAS BLOCK WITH ITS LOADS
.subckt bias_loaded VDDA VSSA
Bgap gap VSSA V = min(1.2, max(0, v(VDDA, VSSA)))
Rgap gap VREF 1k
Xbias VREF VREFP VREFN VCM OTA1 OTA2 C1 C2 C3 C4 C5 C6 C7 VDDA VSSA bias
Xladder VREFP T11 T10 T09 T08 T07 VREFN VSSA ladder

* outer and inner DAC units lumped, summing node centred by symmetry
Router1 VREFP SUM 19.69k
Router2 SUM VREFN 19.69k
Rinner1 VREFP SUM 41.5k
Rinner2 SUM VREFN 41.5k
Csum SUM VSSA 5p

* consumer diodes behind ammeters
VOTA1 OTA1 DOTA1 0
XDOTA1 DOTA1 DOTA1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
VOTA2 OTA2 DOTA2 0
XDOTA2 DOTA2 DOTA2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
VC1 C1 DC1 0
XDC1 DC1 VSSA comparator_diode
VC4 C4 DC4 0
XDC4 DC4 VSSA comparator_diode
VC7 C7 DC7 0
XDC7 DC7 VSSA comparator_diode
XDC2 C2 VSSA comparator_diode
XDC3 C3 VSSA comparator_diode
XDC5 C5 VSSA comparator_diode
XDC6 C6 VSSA comparator_diode

* design current: a copy of RB held at VREF/2
Vhalf half VSSA 0.6
Vrb half rb 0
XRB rb VSSA VSSA sky130_fd_pr__res_high_po W=1 L=187 mult=1 m=1
Bota design_vota1 VSSA V = i(Vrb)
Bota2 design_vota2 VSSA V = i(Vrb)
Bc1 design_vc1 VSSA V = i(Vrb)/2
Bc4 design_vc4 VSSA V = i(Vrb)/2
Bc7 design_vc7 VSSA V = i(Vrb)/2
Vdp design_vrefp VSSA 1.2
Vdn design_vrefn VSSA 0.6
Vdc design_vcm VSSA 0.9
.ends

.subckt comparator_diode IN VSSA
XD IN IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* SUPPLY RAMPS
Vfast vfast 0 PWL(0 0 1u {vdd})
Vslow vslow 0 PWL(0 0 100u {vdd})
Xfast vfast 0 bias_loaded
Xslow vslow 0 bias_loaded

.save v(vfast) v(vslow)
+ v(xfast.design_vrefp) v(xfast.design_vrefn) v(xfast.design_vcm) v(xfast.design_vota1) v(xfast.design_vota2) v(xfast.design_vc1) v(xfast.design_vc4) v(xfast.design_vc7)
+ v(xslow.design_vrefp) v(xslow.design_vrefn) v(xslow.design_vcm) v(xslow.design_vota1) v(xslow.design_vota2) v(xslow.design_vc1) v(xslow.design_vc4) v(xslow.design_vc7)
+ v(xfast.vrefp) v(xfast.vrefn) v(xfast.vcm) i(v.xfast.vota1) i(v.xfast.vota2) i(v.xfast.vc1) i(v.xfast.vc4) i(v.xfast.vc7)
+ v(xslow.vrefp) v(xslow.vrefn) v(xslow.vcm) i(v.xslow.vota1) i(v.xslow.vota2) i(v.xslow.vc1) i(v.xslow.vc4) i(v.xslow.vc7)

.control
tran 20n 160u uic
let worst = 0
let devmax = 0
foreach ramp fast slow
  let vsup = v(v{$ramp})
  let vtop = 0.9*vsup[length(vsup)-1]
  let below = vsup lt vtop
  if below[length(below)-1] = 1
    echo "error: supply never reached 90%"
    quit 1
  end
  let t90 = vecmin(time + below)
  let late = t90
  foreach sig vrefp vrefn vcm
    let wave = v(x{$ramp}.{$sig})
    let design = v(x{$ramp}.design_{$sig})
    let final = wave[length(wave)-1]
    let target = design[length(design)-1]
    let outside = abs(wave/final - 1) gt 0.01
    if outside[0] = 0
      echo "error: $sig on the $ramp ramp did not start from zero"
      quit 1
    end
    let tcross = vecmax(time*outside)
    if tcross > late
      let late = tcross
    end
    let dev = 100*abs(final/target - 1)
    if dev > devmax
      let devmax = dev
    end
    echo $ramp $sig final $&final design $&target deviation_pct $&dev settled_at $&tcross
  end
  foreach sig vota1 vota2 vc1 vc4 vc7
    let wave = i(v.x{$ramp}.{$sig})
    let design = v(x{$ramp}.design_{$sig})
    let final = wave[length(wave)-1]
    let target = design[length(design)-1]
    let outside = abs(wave/final - 1) gt 0.01
    if outside[0] = 0
      echo "error: $sig on the $ramp ramp did not start from zero"
      quit 1
    end
    let tcross = vecmax(time*outside)
    if tcross > late
      let late = tcross
    end
    let dev = 100*abs(final/target - 1)
    if dev > devmax
      let devmax = dev
    end
    echo $ramp $sig final $&final design $&target deviation_pct $&dev settled_at $&tcross
  end
  let settle = (late - t90)*1e6
  echo $ramp ramp settles in $&settle us
  if settle > worst
    let worst = settle
  end
end
echo settle_us = $&worst
echo final_dev_pct = $&devmax
.endc
.end
