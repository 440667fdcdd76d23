# Ancsub blocks and their pins

Every block is one subcircuit in design/NAME.sp, with lower-case pin names in the order below. All logic inside the analog blocks runs from VDDA; the clock generator runs from VDDD. Both supplies sit at the same level at every corner ({vdd} and {vddd} in the benches).

| Block | Pins, in order | Notes |
|---|---|---|
| bias | ibias vbn vbp vdda vss | 20 µA flows into ibias. vbn is the gate of an NMOS mirror whose reference is sg13_lv_nmos l=1u at 1.25 µA per square (w=4u carries 5 µA). vbp is the gate of a PMOS mirror, sg13_lv_pmos l=1u at 1.25 µA per square (w=8u carries 10 µA from VDDA). Users scale w at l=1u. |
| bootstrap | in gate ck vdda vss | gate follows in + VDDA while ck is high and is pulled to vss while ck is low |
| th | vinp vinn holdp holdn p1t cal vrcm vdda vss | tracks while p1t is high and holds from its falling edge. With cal high the sampling switches stay open and holdp, holdn and vrcm are tied in every phase. vrcm is ladder tap t33 (VRCM) |
| follower | in out vbp vdda vss, params: m | PMOS source follower with its body on its source; m=16 for the signal lines (about 590 µA at tt), m=1 for a tap follower (about 37 µA) |
| swap | inp inn finep finen sign swen p1 cal vdda vss | swen low: all four switches open, and finep and finen tied once p1 is low. swen high and sign high: straight; sign low: crossed. cal high: only inp to finep conducts and the fine lines stay tied |
| ladder | vrefp vrefn t1 … t65 vss | 66 rppd segments of 6.25 mV; t0 = vrefn, t33 = VRCM, t66 = vrefp |
| muxdrive | c0 c2 cal sel0 sel0b sel1 sel1b selc selcb vdda vss | shared select driver: selc = cal, sel1 = b and not cal, sel0 = not b and not cal, with b = c2 or not c0, and each selXb the complement of selX with its edges aligned. Not break-before-make, because the MUXes switch tap follower outputs. The coarse MUXes have their own driver with c0 tied high and c2 low |
| refmux | tap0p tap0n tap1p tap1n vrcm sel0 sel0b sel1 sel1b selc selcb refp refn vdda vss | transmission gates from tap follower outputs straight onto the slice's stage-1 reference gates: the tap0 pair, the tap1 pair or vrcm on both outputs. Each PMOS has its own well, tied to its tap. Four 3.4 fF MIM capacitors couple the select edges into refp and refn in the direction of the step |
| preamp | sigp sign refp refn outp outn trima trimb rst vbn vdda vss, params: coarse | differential difference stage 1 and plain stage 2, both outputs shorted while rst is high. trima and trimb are the sources of the signal pair, fed by the trim DAC. coarse=1 (the coarse slices) doubles the stage-1 current on half the degeneration resistance and a 3.75 kohm load (6.6 kohm in the fine slices) |
| trimdac | d0 d1 d2 d3 d4 d5 cal outa outb vbn vdda vss, params: coarse | 6-bit binary current DAC, d5 the MSB, mid-code 32. A higher code raises the slice's trip point. Units of 50 nA, so the step is about 1 mV in the fine preamplifier; 190 nA with coarse=1, about 1.9 mV in the coarse one, whose offset before trim is larger (doc/notes/coarse-slice-offset.md). With cal high a half unit moves from outb to outa, which puts the trip point half a step lower than with cal low, so the search in calibration leaves at most half a step in conversion |
| strongarm | inp inn outp outn clk vdda vss | evaluates while clk is high, both outputs high while it is low |
| srlatch | sb rb q qb vdda vss | NAND latch with active-low set and reset |
| slice (not a listed cell) | sigp sign refp refn rst clk d0 d1 d2 d3 d4 d5 cal q latp latn vbn vdda vss, params: coarse | coarse passes to the preamplifier and the trim DAC, and cal to the trim DAC (the top level's cal). q is high when v(sigp) − v(sign) > v(refp) − v(refn) at the clk edge. latp and latn are the StrongARM outputs, both high while clk is low |
| clockgen | clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd vss | see below; vbd (vbn through the delay filter) biases the sink that sets the delay from the end of the coarse reset to ckc |
| delayfilter | vbn vbd vss | RC low-pass, about 50 kΩ of rhigh and a 4 pF MIM, from the bias cell's vbn to the clock generator's vbd, so that the delay sink's gate charge stays off the slices' bias line; no DC current flows, so vbd sits at vbn (doc/notes/delay-sink-ripple.md) |
| swenable | c0p c0n c1p c1n c2p c2n p1 cal swen vdda vss | c0p … c2n are the StrongARM outputs (latp, latn) of the coarse slices c0, c1 and c2. swen rises once all three latches have decided and the swap's select decode from c1 has settled, and falls when p1 rises. With cal high it rises when p1 falls |
| ancsub (top) | vinp vinn vrefp vrefn clk4x ibias cal trim_c0[5:0] … trim_f19[5:0] c0 c1 c2 f0 … f19 ckd vdda vddd vss | trim bits are listed lowest bit first for each slice |

## Clock phases

| Signal | High during |
|---|---|
| p1 | the track phase, about 0.9 ns |
| p1t | p1 while cal is low, low while cal is high (T/H clock); its falling edge is the sampling instant |
| p2, p3, p4 | the next three quarters of the 5 ns sample period, non-overlapping (each about 0.95 ns, with gaps) |
| ckf | from the CLK4X edge that ends the p4 state, through a slow buffer (3.9 ns after the sampling instant at tt, about 0.2 ns before the next p1), to the edge that ends the next p2 state (fine latches) |
| ckc | from the start of p2 to the end of p3 (coarse latches), rising about 0.44 ns after rstc falls at tt, 0.48 ns at ss_cold and 0.43 ns at ff_hot (a sink mirrored from vbn through the delay filter sets the delay, so it scales with IBIAS); with cal high, from the start of p3 to the end of p4 |
| rstc | p1 (coarse preamplifier reset); with cal high, p1 and p2 |
| rstf | from the start of the p2 state (about the sampling instant) to about 0.5 ns after the falling CLK4X edge inside the p4 state (fine preamplifier reset), about 0.75 ns before ckf rises |
| swen | from after the coarse decision (made by swenable) until p1 rises |
| ckd | the rising edge of p2 (controller register clock) |

## Thermometer outputs

Coarse slices c0, c1 and c2 compare the straight held signal x = VINP − VINN with −16, 0 and +16 LSB (1 LSB = 12.5 mV). Fine slice fk, k = 0 … 19, compares the folded signal with B + k − 2 LSB, where B is 16 when b = c2 or not c0. Every output is high when its input is above its threshold.
