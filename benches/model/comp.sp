rctune model comp: comparator offset and aperture on the VINT ramp
* ----------------------------------------------------------------------------
* comp.sp  comparator offset and aperture at the real ramp
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------- supply
vddt vddt 0 dc {vdd}
vss  vss  0 0

* ---------------------------------------------------------------- clock and controls
* 1 MHz, 50 % duty, 2 ns edges, through 100 ohm. The and2 is driven by an
* inv_2 as CLKD is in the macro. Driven from the source itself, Newton failed
* at some clock edges in every corner, with either solver or method and
* whatever the step.
vclk    clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
xrclk   clk_s clk 0 rppd w=2.6u l=1u b=0 m=1
cin_clk clk   0 10f
xckn    clkn  clk  vddt vss sg13g2_inv_1
xckd    clkd  clkn vddt vss sg13g2_inv_2
cw_clkd clkd  0 20f
xclk    clkc  clkd vddt vddt vss sg13g2_and2_1

* PD is held high until 100 ns, so that the operating point finds VINT reset.
vpd   pd   0 pwl(0 {vdd} 100n {vdd} 102n 0)
vsw2  sw2  0 dc 0
xsw2n sw2n sw2 vddt vss sg13g2_inv_1

* ---------------------------------------------------------------- VCOMP, R2 and its decoupling
* VCOMP is 25/18 of VREF = VDD/3, as R2 and R1 set it in the master.
vref  vref  0 dc {vdd*25/54}
xr2   vref  vcomp 0 rppd w=1e-6 l=475e-6 b=0 m=1
xcvc  vcomp 0 cap_cmim w=26e-6 l=26e-6 m=1

* ---------------------------------------------------------------- VINT, bank and reset switch
* The ramp current is written by the control section for each sweep.
xcint vint 0 cap_cmim w=31.6e-6 l=31.6e-6 m=1
xmrs  vint rsti vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
iramp 0 vint dc 0 pwl(0 0 1 0)

* ---------------------------------------------------------------- comparator and its load
xcomp vddt vss vint vcomp clkc sw2 sw2n pd out rsti rct_comp
xcmp  cmp out vddt vss sg13g2_buf_2

* ---------------------------------------------------------------- coarse sweep
* +-30 mV in 21 decisions covers the corners' offsets. A mismatch draw sets
* a wider sweep with as fine a step.
.param coarse_half   = 30m
.param coarse_cycles = 21
.csparam coarse_half_v   = {coarse_half}
.csparam coarse_cycles_v = {coarse_cycles}

* ---------------------------------------------------------------- solver
.option klu rshunt=1e12
.nodeset v(out)=0 v(xcomp.outb)={vdd}

.control
set num_threads=1

* ---------------------------------------------------------------- sweep state
* Every vector that must outlive an analysis is made here, in the constant
* plot, because vectors made later belong to the plot of the last analysis.
let vsup = 0
let vhalf = 0
let vref_v = 0
let c_nom = 1.5e-12
let slope_nom = 0
let iramp_a = 0
let fit_a = 0
let fit_b = 0
let correction = 1
let center = 0
let half = 0
let ncyc = 0
let tstop = 0
let edge_shift = 0
let pass = 0
let j = 0
let k = 0
let m = 0
let changes = 0
let undecided = 0
let slope_sum = 0
let ok = 1
let lo = 0
let hi = 0
let index = 0
let t_edge = 0
let t_ramp = 0
let target = vector(2)
let delay = vector(2)
let pw = vector(2)
let vint_e = vector(2)
let vedge = vector(2)
let bits = vector(2)
let vflip = 0*vector(2)
let slope_s = 0*vector(2)
let resolution = 0*vector(2)

op
let vsup = v(vddt)
let vhalf = vsup/2
let vref_v = v(vref)
let slope_nom = vref_v/500n

* ---------------------------------------------------------------- decision timing
* Decision j is taken on the CLK edge at 1.251 us + j us. Its ramp starts
* 400 ns ahead, 100 ns after the reset opens, and cannot start earlier, so
* each cycle is advanced by a double current for delay[j] instead. The ramp
* is sampled 60 and 10 ns ahead of the edge, on the 1 ns grid, and
* extrapolated to CLKC's crossing. Cycle 0 repeats cycle 1 and is dropped,
* because after the power-down it leaves VINT 0.5 mV lower than later cycles.
* The sweeps are placed against the VCOMP source, and the flip is then taken
* against the VCOMP node 10 ns ahead of the edge, as VINT is, because the
* master's charge time is measured against that node.
foreach swap 0 1
  let k = $swap
  alter @vsw2[dc] = k*vsup
  let iramp_a = c_nom*slope_nom
  let fit_a = slope_nom
  let fit_b = slope_nom*400.5n
  let correction = 1
  let center = 0
  let half = coarse_half_v
  let pass = 0
  let ok = 1
  let ncyc = 2
  while pass le 3
    if ok eq 0
      break
    end

    * ---------------------------------------------------------------- ramp for this sweep
    let target = vector(ncyc + 1)
    let delay = vector(ncyc + 1)
    let pw = vector(2 + 12*(ncyc + 1))
    let pw[0] = 0
    let pw[1] = 0
    let j = 0
    while j le ncyc
      let target[j] = center + half*(2*(j - 1)/(ncyc - 1) - 1)
      if j eq 0
        let target[j] = center - half
      end
      let delay[j] = ((vref_v + target[j])/correction - fit_b)/fit_a
      if delay[j] lt 0.5n
        let delay[j] = 0.5n
      end
      if delay[j] gt 300n
        let delay[j] = 300n
      end
      let t_edge = 1.251u + j*1u
      let t_ramp = t_edge - 400n
      let index = 2 + 12*j
      let pw[index] = t_ramp
      let pw[index + 1] = 0
      let pw[index + 2] = t_ramp + 1n
      let pw[index + 3] = 2*iramp_a
      let pw[index + 4] = t_ramp + 1n + delay[j]
      let pw[index + 5] = 2*iramp_a
      let pw[index + 6] = t_ramp + 2n + delay[j]
      let pw[index + 7] = iramp_a
      let pw[index + 8] = t_edge + 100n
      let pw[index + 9] = iramp_a
      let pw[index + 10] = t_edge + 101n
      let pw[index + 11] = 0
      let j = j + 1
    end
    alter @iramp[pwl] = pw
    let tstop = 1.251u + ncyc*1u + 400n

    * ---------------------------------------------------------------- run and sample
    save v(vint) v(vcomp) v(out) v(rsti) v(clkc)
    tran 1n $&tstop 0 5n
    meas tran t_clkc when v(clkc)=vhalf rise=2
    let edge_shift = t_clkc - 1.251u
    linearize v(vint) v(vcomp) v(out) v(rsti)

    let vint_e = vector(ncyc + 1)
    let vedge = vector(ncyc + 1)
    let vcomp_e = vector(ncyc + 1)
    let bits = vector(ncyc + 1)
    let undecided = 0
    let slope_sum = 0
    let j = 1
    while j le ncyc
      let index = 1251 + 1000*j
      let slope_j = (v(vint)[index - 10] - v(vint)[index - 60])/50n
      let slope_sum = slope_sum + slope_j
      let vint_e[j] = v(vint)[index - 10] + slope_j*(10n + edge_shift)
      let vedge[j] = vint_e[j] - vref_v
      let vcomp_e[j] = v(vcomp)[index - 10]
      let bits[j] = v(out)[index + 300] gt vhalf
      let undecided = undecided + (v(rsti)[index + 300] lt vhalf)
      let j = j + 1
    end

    * ---------------------------------------------------------------- bracket
    * OUT must go from 0 to 1 exactly once across the sweep, with a decision
    * in every cycle.
    let changes = 0
    let m = 0
    let j = 2
    while j le ncyc
      if bits[j] ne bits[j - 1]
        let changes = changes + 1
        let m = j
      end
      let j = j + 1
    end
    if undecided gt 0
      echo "error: comparator undecided in $&undecided cycles, SW2 = $swap, sweep $&pass"
      let ok = 0
    end
    if pass gt 0
      if (changes ne 1) or (bits[1] ne 0) or (bits[ncyc] ne 1)
        echo "error: decision flip not bracketed, SW2 = $swap, sweep $&pass"
        let ok = 0
      end
    end
    if ok eq 0
      break
    end
    if pass gt 0
      let lo = vedge[m - 1]
      let hi = vedge[m]
      let vshift = (vcomp_e[m - 1] + vcomp_e[m])/2 - vref_v
    end

    * ---------------------------------------------------------------- next sweep
    * Sweep 0 only places the others. It sets the current for the nominal
    * slope, VCOMP in 500 ns, because the kit capacitor moves by 10 % over the
    * corners, and the coarse sweep then spans coarse_half around VCOMP.
    let fit_a = (vint_e[ncyc] - vint_e[1])/(delay[ncyc] - delay[1])
    let fit_b = vint_e[1] - fit_a*delay[1]
    let correction = 1
    if pass eq 0
      let correction = slope_nom/(slope_sum/ncyc)
      let iramp_a = iramp_a*correction
      let ncyc = coarse_cycles_v
    else
      let center = (lo + hi)/2
      let half = 0.6*(hi - lo)
      let ncyc = 13
    end
    let pass = pass + 1
  end

  if ok eq 1
    if (hi - lo) gt 50u
      echo "error: flip resolved to only $&hi - $&lo V, SW2 = $swap"
    else
      let vflip[k] = (lo + hi)/2 - vshift
      let slope_s[k] = slope_sum/ncyc
      let resolution[k] = hi - lo
    end
  end
  destroy all
end

* ---------------------------------------------------------------- figures
if (resolution[0] gt 0) and (resolution[1] gt 0)
  let vos_mv = (vflip[0] - vflip[1])/2*1e3
  let slope_avg = (slope_s[0] + slope_s[1])/2
  let aperture_ns = -(vflip[0] + vflip[1])/2/slope_avg*1e9
  let vflip0_mv = vflip[0]*1e3
  let vflip1_mv = vflip[1]*1e3
  let slope_v_per_us = slope_avg*1e-6
  echo "vos_mv = $&vos_mv"
  echo "aperture_ns = $&aperture_ns"
  echo "vflip0_mv = $&vflip0_mv"
  echo "vflip1_mv = $&vflip1_mv"
  echo "slope_v_per_us = $&slope_v_per_us"
else
  echo "error: no comparator figures, a flip was not found"
end
.endc
.end
