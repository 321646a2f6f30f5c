bl_mux2 flip stress: four stages on alternating phases, the datum flipping in every cycle through A0

* Stage 0 (bl_mux2_b) takes ideal data that changes T/8 after its Boost peak. Stages 1 and 2 take
* the previous stage's output on A0 with S held at 0, so each must flip its output in every cycle
* with its chained input boosted only late in its Logic window. Stage 3 loads stage 2.

.param freq = 250e6
.param per = {1/freq}
.param wire = 4f

* SUPPLIES AND POWER-CLOCKS
VVDD vdd 0 {vdd}
VVLH vlh 0 {vlh}
VVLL vll 0 {vll}
VPHI phi 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
VPHIB phib 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)

* DATA
VA a 0 pulse(0 {vdd} {0.125*per} 20p 20p {per-20p} {2*per})
VA_N a_n 0 pulse({vdd} 0 {0.125*per} 20p 20p {per-20p} {2*per})
VHI hi 0 {vdd}
VLO lo 0 0

* STAGES
X0 a a_n lo hi lo hi x0 xn0 phi phib vlh vll vdd 0 bl_mux2_b
X1 x0 xn0 lo hi lo hi x1 xn1 phi phib vlh vll vdd 0 bl_mux2_a
X2 x1 xn1 lo hi lo hi x2 xn2 phi phib vlh vll vdd 0 bl_mux2_b
X3 x2 xn2 lo hi lo hi x3 xn3 phi phib vlh vll vdd 0 bl_mux2_a

* WIRING
CX0 x0 0 {wire}
CXN0 xn0 0 {wire}
CX1 x1 0 {wire}
CXN1 xn1 0 {wire}
CX2 x2 0 {wire}
CXN2 xn2 0 {wire}
CX3 x3 0 {wire}
CXN3 xn3 0 {wire}

.control
let flip_fmax_mhz = 0
let least_at_fail = 0
let run = 0

* FREQUENCY SWEEP, 12.5 MHz STEPS FROM 125 MHz
dowhile run < 40
  let f = 125e6 + run*12.5e6
  let per = 1/f
  let tstep = per/40
  let tstop = 7*per
  let tmax = per/200
  alterparam freq = $&f
  reset
  tran $&tstep $&tstop 0 $&tmax
  linearize

  * JUDGE
  * Stage 0 holds a 1 at its Boost peaks n*T for odd n. Stage 1 repeats it at n*T + T/2 and
  * stage 2 at (n + 1)*T.
  let vddv = v(vdd)[0]
  let s0 = v(x0) - v(xn0)
  let s1 = v(x1) - v(xn1)
  let s2 = v(x2) - v(xn2)
  let least = 10
  let n = 3
  dowhile n <= 5
    let sign = 2*(n - 2*floor(n/2)) - 1
    let frac0 = sign*s0[n*40]/vddv
    let frac1 = sign*s1[n*40 + 20]/vddv
    let frac2 = sign*s2[n*40 + 40]/vddv
    if frac0 < least
      let least = frac0
    end
    if frac1 < least
      let least = frac1
    end
    if frac2 < least
      let least = frac2
    end
    let n = n + 1
  end
  set least_swing = "$&least"

  destroy all
  setplot const
  if $least_swing < 0.8
    let least_at_fail = $least_swing
    break
  end
  let flip_fmax_mhz = f/1e6
  let run = run + 1
end

* A sweep with no failing step prints its ceiling under a name of its own.
if run < 40
  echo "flip_fmax_mhz = $&flip_fmax_mhz"
  echo "flip_least_at_fail = $&least_at_fail"
else
  echo "flip_ceiling_mhz = $&flip_fmax_mhz"
end
.endc
.end
