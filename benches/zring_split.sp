Gadring ZTC ring in the drawn core: supply law split into bias, ramp and rest
.option method=trap
* supply; EN_Z follows it, high from the operating point
vs vdd 0 {vdd}
ez enz 0 vdd 0 1
xc vdd 0 0 enz tclk zclk tosc zosc vbn gadring_core
* counter clock loads
clt tclk 0 20f
clz zclk 0 20f
* fixed bias: off at 1 Tohm, on at 10 ohm (tau 45 ps on the filter cap)
vfix vfx 0 0.38
rfix vfx vbn 1e12
* switching point: a self-biased replica of the reading inverter
xim vm vm vdd vdd sg13_lv_pmos w=2u l=0.13u
xin vm vm 0 0 sg13_lv_nmos w=1u l=0.13u
* parked start, released at t = 0
.ic v(xc.xz_sa)={vdd} v(xc.xz_sb)=0 v(zosc)=0 v(xc.xz_pn)={vdd}
.save v(zclk) v(zosc) v(vbn) v(vm) v(xc.xz_sa) v(xc.xz_ra) v(xc.xz_sb) v(xc.xz_rb)

.control
setplot const
compose tl values -20 27 105
compose vl values 1.2 1.14 1.26 1.14 1.26
compose fl values 0 0 0 1 1
* cycles a window; settle before the windows (s); first run's end at each temperature (s)
let nc = 20
let r1 = nc + 1
let r2 = 2*nc + 1
let wait = 300e-9
let stop0 = 2.0e-6
let stop = stop0
let vh = 0.6
let ti = 0
let ri = 0
let order_bad = 0
let splitchk_ppm = 0
foreach tag m20 27 105
  foreach run 120 114 126 fix114 fix126
    let fz_{$tag}_$run = 0
    let settle_{$tag}_$run = 0
    let vbn_{$tag}_$run = 0
    let ramp_{$tag}_$run = 0
    let rest_{$tag}_$run = 0
  end
  foreach half rampa rampb resta restb vm vda vdb
    let {$half}_$tag = 0
  end
end

foreach tag m20 27 105
  setplot const
  let tc = tl[ti]
  option temp=$&tc
  let ri = 0
  let stop = stop0
  foreach run 120 114 126 fix114 fix126
    setplot const
    let vr = vl[ri]
    let vh = vr/2
    let fixv = vbn_{$tag}_120
    alter vs dc=$&vr
    if fl[ri] gt 0.5
      alter vfix dc=$&fixv
      alter rfix 10
    else
      alter rfix 1e12
    end
    tran 50p $&const.stop 0 50p
* two windows of nc cycles on the buffered clock
    meas tran a0 when v(zclk)=$&const.vh td=$&const.wait rise=1
    meas tran a1 when v(zclk)=$&const.vh td=$&const.wait rise=$&const.r1
    meas tran a2 when v(zclk)=$&const.vh td=$&const.wait rise=$&const.r2
    meas tran vbnav avg v(vbn) from=$&a1 to=$&a2
    meas tran vmav avg v(vm) from=$&a1 to=$&a2
* the second window's cycles, each split at the ramps' switching points
    meas tran tf when v(zosc)=$&const.vh fall=1 td=$&a1
    let t1 = tf
    let k = 0
    let rampa = 0
    let rampb = 0
    let resta = 0
    let restb = 0
    let bad = 0
    while k lt const.nc
      meas tran ta when v(xc.xz_sa)=v(vm) cross=1 td=$&tf
      meas tran tr when v(zosc)=$&const.vh rise=1 td=$&ta
      meas tran tb when v(xc.xz_sb)=v(vm) cross=1 td=$&tr
      meas tran tn when v(zosc)=$&const.vh fall=1 td=$&tb
* the reading inverters' own crossing (input equals output), once
      if k eq 0
        meas tran tda when v(xc.xz_sa)=v(xc.xz_ra) cross=1 td=$&tf
        meas tran tdb when v(xc.xz_sb)=v(xc.xz_rb) cross=1 td=$&tr
        meas tran vsa find v(xc.xz_sa) at=$&tda
        meas tran vsb find v(xc.xz_sb) at=$&tdb
      end
      let bad = bad + (ta le tf) + (tr le ta) + (tb le tr) + (tn le tb)
      let rampa = rampa + ta - tf
      let resta = resta + tr - ta
      let rampb = rampb + tb - tr
      let restb = restb + tn - tb
      let tf = tn
      let k = k + 1
    end
    let f2 = const.nc/(a2-a1)
    let tsplit = (tf-t1)/const.nc
    let chk = abs(1e6*(tsplit*f2-1))
    let const.fz_{$tag}_$run = f2/1e6
    let const.settle_{$tag}_$run = 1e6*abs((a2-a1)/(a1-a0)-1)
    let const.vbn_{$tag}_$run = vbnav
    let const.ramp_{$tag}_$run = 1e9*(rampa+rampb)/const.nc
    let const.rest_{$tag}_$run = 1e9*(resta+restb)/const.nc
    let const.order_bad = const.order_bad + bad
    if chk gt const.splitchk_ppm
      let const.splitchk_ppm = chk
    end
    if const.ri eq 0
      let const.rampa_$tag = 1e9*rampa/const.nc
      let const.rampb_$tag = 1e9*rampb/const.nc
      let const.resta_$tag = 1e9*resta/const.nc
      let const.restb_$tag = 1e9*restb/const.nc
      let const.vm_$tag = 1e3*vmav
      let const.vda_$tag = 1e3*vsa
      let const.vdb_$tag = 1e3*vsb
      let const.stop = const.wait + (2*const.nc+6)*1.08/f2
    end
    destroy $curplot
    let const.ri = const.ri + 1
  end
  alter rfix 1e12
  let const.ti = const.ti + 1
end

setplot const
foreach tag m20 27 105
  let lz_$tag = ln(fz_{$tag}_126/fz_{$tag}_114)/0.12
  let lfix_$tag = ln(fz_{$tag}_fix126/fz_{$tag}_fix114)/0.12
  let lbias_$tag = lz_$tag - lfix_$tag
  let dvbn_$tag = (vbn_{$tag}_126-vbn_{$tag}_114)/0.12
  let li_$tag = (1-dvbn_$tag)/(1.2-vbn_{$tag}_120)
  let vbn_{$tag}_114 = 1e3*vbn_{$tag}_114
  let vbn_{$tag}_120 = 1e3*vbn_{$tag}_120
  let vbn_{$tag}_126 = 1e3*vbn_{$tag}_126
  let vbn_{$tag}_fix114 = 1e3*vbn_{$tag}_fix114
  let vbn_{$tag}_fix126 = 1e3*vbn_{$tag}_fix126
  let restpct_$tag = 100*rest_{$tag}_120/(ramp_{$tag}_120+rest_{$tag}_120)
  let lramp_$tag = ln(ramp_{$tag}_126/ramp_{$tag}_114)/0.12
  let lrest_$tag = ln(rest_{$tag}_126/rest_{$tag}_114)/0.12
  let lrampfix_$tag = ln(ramp_{$tag}_fix126/ramp_{$tag}_fix114)/0.12
  let lrestfix_$tag = ln(rest_{$tag}_fix126/rest_{$tag}_fix114)/0.12
* shares of -d ln T / d VDD over the log-mean period
  let thi = ramp_{$tag}_126 + rest_{$tag}_126
  let tlo = ramp_{$tag}_114 + rest_{$tag}_114
  let tm = (thi-tlo)/ln(thi/tlo)
  let cramp_$tag = -(ramp_{$tag}_126-ramp_{$tag}_114)/(0.12*tm)
  let crest_$tag = -(rest_{$tag}_126-rest_{$tag}_114)/(0.12*tm)
  let thi = ramp_{$tag}_fix126 + rest_{$tag}_fix126
  let tlo = ramp_{$tag}_fix114 + rest_{$tag}_fix114
  let tm = (thi-tlo)/ln(thi/tlo)
  let crampfix_$tag = -(ramp_{$tag}_fix126-ramp_{$tag}_fix114)/(0.12*tm)
  let crestfix_$tag = -(rest_{$tag}_fix126-rest_{$tag}_fix114)/(0.12*tm)
  print fz_{$tag}_114 fz_{$tag}_120 fz_{$tag}_126 settle_{$tag}_114 settle_{$tag}_120 settle_{$tag}_126
  print vbn_{$tag}_114 vbn_{$tag}_120 vbn_{$tag}_126 dvbn_$tag li_$tag lz_$tag
  print fz_{$tag}_fix114 fz_{$tag}_fix126 settle_{$tag}_fix114 settle_{$tag}_fix126 vbn_{$tag}_fix114 vbn_{$tag}_fix126 lfix_$tag lbias_$tag
  print rampa_$tag resta_$tag rampb_$tag restb_$tag vm_$tag vda_$tag vdb_$tag restpct_$tag
  print ramp_{$tag}_114 ramp_{$tag}_120 ramp_{$tag}_126 rest_{$tag}_114 rest_{$tag}_120 rest_{$tag}_126
  print ramp_{$tag}_fix114 ramp_{$tag}_fix126 rest_{$tag}_fix114 rest_{$tag}_fix126
  print lramp_$tag lrest_$tag lrampfix_$tag lrestfix_$tag cramp_$tag crest_$tag crampfix_$tag crestfix_$tag
end
* the fall of the law from -20 to 105 C, split
let fall_lz = lz_m20 - lz_105
let fall_bias = lbias_m20 - lbias_105
let fall_ramp = crampfix_m20 - crampfix_105
let fall_rest = crestfix_m20 - crestfix_105
print fall_lz fall_bias fall_ramp fall_rest order_bad splitchk_ppm
.endc
.end
