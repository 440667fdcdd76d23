* Comparator slice: preamplifier, trim DAC, StrongARM latch and SR latch

.subckt slice sigp sign refp refn rst clk d0 d1 d2 d3 d4 d5 q vbn vdda vss
xpre sigp sign refp refn outp outn trima trimb rst vbn vdda vss preamp
xdac d0 d1 d2 d3 d4 d5 trima trimb vbn vdda vss trimdac
xarm outp outn sap san clk vdda vss strongarm
xsr san sap q qb vdda vss srlatch

* estimated wire loads
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
xcwq q vss cparasitic c=10f
.ends slice
