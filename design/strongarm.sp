* StrongARM latch, evaluates while clk is high

.subckt strongarm inp inn outp outn clk vdda vss
* tail and input pair
* l=0.2u to keep the pair offset near 6 mV while the pair stays fast
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u
xin1 x1 inp tail vss sg13_lv_nmos w=4u l=0.2u
xin2 x2 inn tail vss sg13_lv_nmos w=4u l=0.2u

* cross-coupled pair
xn1 lan lap x1 vss sg13_lv_nmos w=2u l=0.13u
xn2 lap lan x2 vss sg13_lv_nmos w=2u l=0.13u
xp1 lan lap vdda vdda sg13_lv_pmos w=2u l=0.13u
xp2 lap lan vdda vdda sg13_lv_pmos w=2u l=0.13u

* precharge while clk is low
xr1 lan clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xr2 lap clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xr3 x1 clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xr4 x2 clk vdda vdda sg13_lv_pmos w=1u l=0.13u

* Two inverters buffer each side. Both see the same state during reset, so
* the latch load no longer depends on the last decision held downstream.
xb1p lanb lan vdda vdda sg13_lv_pmos w=1u l=0.13u
xb1n lanb lan vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p lapb lap vdda vdda sg13_lv_pmos w=1u l=0.13u
xb2n lapb lap vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3p outn lanb vdda vdda sg13_lv_pmos w=1u l=0.13u
xb3n outn lanb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4p outp lapb vdda vdda sg13_lv_pmos w=1u l=0.13u
xb4n outp lapb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends strongarm
