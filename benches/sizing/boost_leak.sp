Boost device current at the held Logic phase bias, tt, 25 C
* Run from the repository's root: ngspice -b benches/sizing/boost_leak.sp

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd = 1.2
.param vlh = 0.826
.param vll = 0.374

* SUPPLIES
* An NMOS of the pair sits between the low output (vll) and the high clock (vdd) with its gate
* on the high output (vlh); a PMOS between the high output (vlh) and the low clock (0) with its
* gate on the low output (vll).
VVDD vdd 0 {vdd}
VHI hi 0 {vlh}
VLO lo 0 {vll}

* NMOS, ONE DEVICE OF WIDTH 0.15 UM
VN_l013 n_l013 0 {vdd}
XN_l013 n_l013 hi lo 0 sg13_lv_nmos w=0.15u l=0.13u
VN_l020 n_l020 0 {vdd}
XN_l020 n_l020 hi lo 0 sg13_lv_nmos w=0.15u l=0.20u
VN_l030 n_l030 0 {vdd}
XN_l030 n_l030 hi lo 0 sg13_lv_nmos w=0.15u l=0.30u
VN_l050 n_l050 0 {vdd}
XN_l050 n_l050 hi lo 0 sg13_lv_nmos w=0.15u l=0.50u
VN_l100 n_l100 0 {vdd}
XN_l100 n_l100 hi lo 0 sg13_lv_nmos w=0.15u l=1.00u

* PMOS, ONE DEVICE OF WIDTH 0.15 UM
VP_l013 p_l013 0 0
XP_l013 p_l013 lo hi vdd sg13_lv_pmos w=0.15u l=0.13u
VP_l020 p_l020 0 0
XP_l020 p_l020 lo hi vdd sg13_lv_pmos w=0.15u l=0.20u
VP_l030 p_l030 0 0
XP_l030 p_l030 lo hi vdd sg13_lv_pmos w=0.15u l=0.30u
VP_l050 p_l050 0 0
XP_l050 p_l050 lo hi vdd sg13_lv_pmos w=0.15u l=0.50u
VP_l100 p_l100 0 0
XP_l100 p_l100 lo hi vdd sg13_lv_pmos w=0.15u l=1.00u

* TWO DEVICES IN SERIES, 0.15/0.13 EACH
VN_STACK n_stack 0 {vdd}
XNS1 n_stack hi n_stack_m 0 sg13_lv_nmos w=0.15u l=0.13u
XNS2 n_stack_m hi lo 0 sg13_lv_nmos w=0.15u l=0.13u
VP_STACK p_stack 0 0
XPS1 p_stack lo p_stack_m vdd sg13_lv_pmos w=0.15u l=0.13u
XPS2 p_stack_m lo hi vdd sg13_lv_pmos w=0.15u l=0.13u

* CROSS-COUPLED DEVICE BEHIND A DEVICE GATED BY THE COMPLEMENT CLOCK
* The NMOS's series device has its gate on the low clock (0), the PMOS's on the high clock (vdd).
VN_CLOCKED n_clocked 0 {vdd}
XNC1 n_clocked 0 n_clocked_m 0 sg13_lv_nmos w=0.50u l=0.13u
XNC2 n_clocked_m hi lo 0 sg13_lv_nmos w=0.15u l=0.13u
VP_CLOCKED p_clocked 0 0
XPC1 p_clocked vdd p_clocked_m vdd sg13_lv_pmos w=0.50u l=0.13u
XPC2 p_clocked_m lo hi vdd sg13_lv_pmos w=0.15u l=0.13u

.control
op
foreach name l013 l020 l030 l050 l100 stack clocked
  let current = -i(vn_$name)*1e9
  echo "nmos_$name = $&current nA"
end
foreach name l013 l020 l030 l050 l100 stack clocked
  let current = i(vp_$name)*1e9
  echo "pmos_$name = $&current nA"
end
.endc
.end
