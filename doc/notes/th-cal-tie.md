# Hold nodes on VRCM in calibration

In the first cut the T/H kept tracking in p1 while CAL was high and tied the two hold nodes only while p1 was low. The coarse slices sit straight on the signal lines, so every track phase showed them the converter's input, -0.4 V in the adc bench, and each coarse preamplifier left its reset with part of that step in its source nodes (doc/notes/preamp-source-memory.md). The search trimmed that into the coarse slices: at tt without mismatch every coarse trim came out at 39 against 32 for the fine ones, and with mismatch 19.5 to 28 codes apart (design review, finding 28).

With CAL high the sampling switches now stay open in every phase and both hold nodes are tied to each other and to VRCM (ladder tap t33) by three switches driven from cal. The bootstraps take p1t from the clock generator, which is p1 with cal low and low with cal high. It is made from p1's last stage as a NOR with cal, so its edges match p1's.

| Corner | hold difference with CAL high (mV) | hold common mode off VRCM (mV) |
|---|---|---|
| tt | 0.126 | 0.015 |
| ss_cold | 0.140 | 0.017 |
| ff_hot | 0.139 | 0.048 |

These come from benches/cal_hold.sp (clock running, CAL high, input alternating between +0.4 V and -0.4 V with 0.1 ns edges, eight periods from 40 ns; row cal_hold, at most a quarter of a trim step). The largest difference is the input edge fed through the open switches' gates onto the hold nodes for about 0.3 ns; between edges it is below 1 uV. When CAL rises, the held common mode returns to VRCM with a time constant of about 3.4 ns.

The adc bench at tt without mismatch, run once with its search input at -0.4 V (`signoff sim signoff/ancsub.toml adc --corner tt --samples 0`) and once at +0.4 V (the same command line with `--search-input 0.4`, run by hand with signoff's header and netlist), found these trims (schematic):

| Search input | c0 | c1 | c2 | every fine slice | code error, missing codes |
|---|---|---|---|---|---|
| -0.4 V | 31 | 31 | 31 | 34 | 0 LSB, 0 |
| +0.4 V | 32 | 31 | 31 | 34 | 0 LSB, 0 |

The coarse trims no longer follow the input (the first cut set 39 at -0.4 V), and they agree within one code. They still sit three codes below the fine ones (coarse_trim_gap_codes 3, also 3 at ss_cold without mismatch). Before this change every fine trim came out at 32, so about 2 mV of the fine trims comes from the common mode at which they are now trimmed (below).

Gating was first tried inside the T/H. A NAND and inverter in front of the bootstraps moved the sampling instant 61 ps to 73 ps later, and a pass gate 20 ps later at tt (33 ps at ss_cold), but the pass gate also slowed the start of tracking and the coarse slices lost 0.37 LSB of their step margin at tt. A copy of p1's three-input NAND with calb as a fourth input loaded the slow bbd node and moved every p1 edge about 55 ps later. The NOR on p1's last stage with p1_b0 and p1_b1 enlarged puts the switch gate edges 15 ps (rising) and 11 ps (falling) after the first cut's at tt.

Note that calibration now runs at VRCM while conversion holds the signal 28 mV to 50 mV lower, by the T/H pedestal (design review, finding 32). An offset that depends on the common mode is therefore trimmed at a common mode the converter does not use in conversion.
