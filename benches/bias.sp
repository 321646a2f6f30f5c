Boost stage current of bl_buf in a held Logic phase

* Every instance has its own supplies and power-clocks, so that each source's
* current belongs to one master in one data state.

* BL_BUF_A, PHI LOW, A HIGH
VLH_A1 vlh_a1 0 {vlh}
VLL_A1 vll_a1 0 {vll}
VPHI_A1 phi_a1 0 0
VPHIB_A1 phib_a1 0 {vdd}
XA1 hi lo xa1 xna1 phi_a1 phib_a1 vlh_a1 vll_a1 vdd 0 bl_buf_a

* BL_BUF_A, PHI LOW, A LOW
VLH_A0 vlh_a0 0 {vlh}
VLL_A0 vll_a0 0 {vll}
VPHI_A0 phi_a0 0 0
VPHIB_A0 phib_a0 0 {vdd}
XA0 lo hi xa0 xna0 phi_a0 phib_a0 vlh_a0 vll_a0 vdd 0 bl_buf_a

* BL_BUF_B, PHIB LOW, A HIGH
VLH_B1 vlh_b1 0 {vlh}
VLL_B1 vll_b1 0 {vll}
VPHI_B1 phi_b1 0 {vdd}
VPHIB_B1 phib_b1 0 0
XB1 hi lo xb1 xnb1 phi_b1 phib_b1 vlh_b1 vll_b1 vdd 0 bl_buf_b

* BL_BUF_B, PHIB LOW, A LOW
VLH_B0 vlh_b0 0 {vlh}
VLL_B0 vll_b0 0 {vll}
VPHI_B0 phi_b0 0 {vdd}
VPHIB_B0 phib_b0 0 0
XB0 lo hi xb0 xnb0 phi_b0 phib_b0 vlh_b0 vll_b0 vdd 0 bl_buf_b

* INPUTS AND WELLS
VVDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

.control
op

* Current into the low clock from the Logic side, and out of the high clock
* towards the low Logic supply. A source's branch current is positive when
* it flows into the source's positive node from the circuit.
let a1_vlh = i(vphi_a1)*1e9
let a1_vll = -i(vphib_a1)*1e9
let a0_vlh = i(vphi_a0)*1e9
let a0_vll = -i(vphib_a0)*1e9
let b1_vlh = i(vphib_b1)*1e9
let b1_vll = -i(vphi_b1)*1e9
let b0_vlh = i(vphib_b0)*1e9
let b0_vll = -i(vphi_b0)*1e9

* WORST MASTER AND STATE
let boost_a_na = max(a1_vlh + a1_vll, a0_vlh + a0_vll)
let boost_b_na = max(b1_vlh + b1_vll, b0_vlh + b0_vll)
let boost_na = max(boost_a_na, boost_b_na)
let vlh_path_na = max(max(a1_vlh, a0_vlh), max(b1_vlh, b0_vlh))
let vll_path_na = max(max(a1_vll, a0_vll), max(b1_vll, b0_vll))

echo "boost_na = $&boost_na"
echo "boost_a_na = $&boost_a_na"
echo "boost_b_na = $&boost_b_na"
echo "vlh_path_na = $&vlh_path_na"
echo "vll_path_na = $&vll_path_na"
.endc
.end
