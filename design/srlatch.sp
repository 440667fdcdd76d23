* NAND SR latch with active-low set and reset

.subckt srlatch sb rb q qb vdda vss
* q = nand(sb, qb)
xp1 q sb vdda vdda sg13_lv_pmos w=1u l=0.13u
xp2 q qb vdda vdda sg13_lv_pmos w=1u l=0.13u
xn1 q sb mid1 vss sg13_lv_nmos w=1u l=0.13u
xn2 mid1 qb vss vss sg13_lv_nmos w=1u l=0.13u

* qb = nand(rb, q)
xp3 qb rb vdda vdda sg13_lv_pmos w=1u l=0.13u
xp4 qb q vdda vdda sg13_lv_pmos w=1u l=0.13u
xn3 qb rb mid2 vss sg13_lv_nmos w=1u l=0.13u
xn4 mid2 q vss vss sg13_lv_nmos w=1u l=0.13u
.ends srlatch
