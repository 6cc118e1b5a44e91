two-pole loop broken at its output as in the loop bench
* ----------------------------------------------------------------------------
* two_pole_loop.sp  known two-pole loop for the loop-gain measure
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- values
* Each side is a loop of its own: a gm stage into R1 C1 and an inverting gm
* stage into R2 C2 drive the op-amp side of the break (y), and Rf over Rg
* returns the network side (x) to the input (g). With Rn = Rf + Rg and
* beta = Rg / Rn, the loop gain is g1 R1 g2 (R2 || Rn) beta = 100 at DC,
* with poles at 100 kHz (R1 C1) and 10 MHz (C2 on R2 || Rn).
.param g1 = 0.5m
.param g2 = 0.5m
.param r1 = 100k
.param r2 = 10k
.param rf = 20k
.param rg = 20k
.param twopi = 6.283185307179586
.param c1 = {1 / (twopi * 100k * r1)}
.param c2 = {1 / (twopi * 10meg * (r2 * (rf + rg) / (r2 + rf + rg)))}

* ---------------------------------------------------------------- positive side
g1p 0   n1p gp  0 {g1}
r1p n1p 0   {r1}
c1p n1p 0   {c1}
g2p yp  0   n1p 0 {g2}
r2p yp  0   {r2}
c2p yp  0   {c2}
rfp xp  gp  {rf}
rgp gp  0   {rg}

* ---------------------------------------------------------------- negative side
g1n 0   n1n gn  0 {g1}
r1n n1n 0   {r1}
c1n n1n 0   {c1}
g2n yn  0   n1n 0 {g2}
r2n yn  0   {r2}
c2n yn  0   {c2}
rfn xn  gn  {rf}
rgn gn  0   {rg}

* ---------------------------------------------------------------- output break
* network side (x) and op-amp side (y), as VJAP, VJAN, IJAP and IJAN
vjp xp yp dc 0 ac 0
vjn xn yn dc 0 ac 0
ijp 0  xp dc 0 ac 0
ijn 0  xn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16

* mode 0 is differential and mode 1 common
foreach mode 0 1
  if $mode = 0
    set phase = 180
  else
    set phase = 0
  end

  * voltage injection
  alter vjp acmag = 0.5
  alter vjn acmag = 0.5
  alter vjn acphase = $phase
  ac dec 40 10k 2g
  if $mode = 0
    set dmv = $curplot
  else
    set cmv = $curplot
  end
  alter vjp acmag = 0
  alter vjn acmag = 0

  * current injection
  alter ijp acmag = 0.5
  alter ijn acmag = 0.5
  alter ijn acphase = $phase
  ac dec 40 10k 2g
  if $mode = 0
    set dmi = $curplot
  else
    set cmi = $curplot
  end
  alter ijp acmag = 0
  alter ijn acmag = 0
end

* ---------------------------------------------------------------- data
let dmv_xp = {$dmv}.v(xp)
let dmv_xn = {$dmv}.v(xn)
let dmv_yp = {$dmv}.v(yp)
let dmv_yn = {$dmv}.v(yn)
let dmv_gp = {$dmv}.v(gp)
let dmv_gn = {$dmv}.v(gn)
let dmi_jp = {$dmi}.vjp#branch
let dmi_jn = {$dmi}.vjn#branch
let cmv_xp = {$cmv}.v(xp)
let cmv_xn = {$cmv}.v(xn)
let cmv_yp = {$cmv}.v(yp)
let cmv_yn = {$cmv}.v(yn)
let cmi_jp = {$cmi}.vjp#branch
let cmi_jn = {$cmi}.vjn#branch
wrdata two_pole_loop.txt dmv_xp dmv_xn dmv_yp dmv_yn dmv_gp dmv_gn dmi_jp dmi_jn
+     cmv_xp cmv_xn cmv_yp cmv_yn cmi_jp cmi_jn
.endc
.end
