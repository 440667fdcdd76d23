* Bias mirror references from the 20 uA IBIAS current

.subckt bias ibias vbn vbp vdda vss
* nmos reference, 16 squares at l=1u for 1.25 uA a square
xref ibias vbn vss vss sg13_lv_nmos w=16u l=1u ng=2
* The gate is tied to the drain through a resistor because two pins cannot
* share a net. No DC current flows in it, so vbn equals the drain voltage.
xtie ibias vbn vss rppd w=1u l=2u b=0

* pmos reference, 10 uA into 8 squares
xsink vbp vbn vss vss sg13_lv_nmos w=8u l=1u
xpref vbp vbp vdda vdda sg13_lv_pmos w=8u l=1u
.ends bias
