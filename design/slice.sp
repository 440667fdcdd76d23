* Comparator slice: preamplifier, trim DAC, StrongARM latch and SR latch

* latp and latn are the StrongARM outputs, both high in reset; the coarse
* slices' completion detector reads them
.subckt slice sigp sign refp refn rst clk d0 d1 d2 d3 d4 d5 cal q latp latn vbn vdda vss params: coarse=0
xpre sigp sign refp refn outp outn trima trimb rst vbn vdda vss preamp coarse={coarse}
xdac d0 d1 d2 d3 d4 d5 cal trima trimb vbn vdda vss trimdac coarse={coarse}
xarm outp outn latp latn clk vdda vss strongarm
xsr latn latp q qb vdda vss srlatch

* estimated wire loads
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
xcwq q vss cparasitic c=10f
.ends slice
