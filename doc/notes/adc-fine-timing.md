# Fine path timing in the whole converter

The first cut converted with errors of up to 10 codes at tt. We found the causes by running the whole converter by hand at tt with every trim pin held at code 32, CAL low and a twelve-sample staircase (codes 0, 47, 1, 46, 15, 32, 63, 16, 62, 17, 48, 31, which changes the sub-range at every sample), saving the internal nodes. Each run took about 7 CPU-minutes (schematic, KLU, gear, reltol 1e-3). This note gives what each run showed and the change that followed. The sample codes below are read as the controller would, from C and F registered at the second CKD edge after each sampling instant.

## What went wrong

| Cause | Seen as | Fix |
|---|---|---|
| The swap closed before the sign was valid (design review, finding 20) | fine bank read nothing at small inputs | swen from the coarse latches' completion (doc/notes/swap-timing.md) |
| The reference MUX switched the follower gates through the ladder, and the select arrived 0.7 ns after the coarse outputs | references still moving when the fine preamplifiers amplified (finding 22) | a follower on every tap, transmission-gate MUX after it (doc/notes/ref-path.md) and a select driver of four gates without break-before-make |
| The fine preamplifiers left reset at the start of p3, before the swap and the MUX had settled | a bias of up to 40 mV at the latch after every change of b or of sign | the fine reset (rstf) now lasts from p2 until about 0.35 ns after the falling CLK4X edge inside p3 |
| Stage 1 settled with a time constant of about 1.6 ns, set by the 16 µm × 1 µm stage-2 gates on its 7.3 kΩ loads | the preamplifier integrated whatever its inputs did in the first part of the amplification | stage-2 pair at w=8u l=0.5u, time constant about 0.6 ns |
| A degenerated pair passes the slope of its input through its source capacitance | a fine line still rising by 40 mV after the reset ended gave the same output as a signal 30 mV larger | the reset ends after the fine lines settle (about 1 ns after swen at tt) |

The last two rows are properties of the stage-1 pair, so the fine reset must always end after the fine lines and references have settled, and the fine decision has about 0.85 ns of amplification.

## Runs

Codes at tt with every trim at 32, in the staircase order above. Each row changes the previous one.

| Run | Codes read | Worst error |
|---|---|---|
| First cut (trims at 31) | 0 45 10 45 18 29 63 18 55 18 45 34 | 9 |
| Tap followers, TG MUX, new clock generator and swen | 3 45 4 45 17 29 62 18 58 18 46 34 | 4 |
| Fine reset extended to the falling CLK4X edge inside p3, ckc with p2 | 0 50 0 49 12 34 63 13 63 15 51 29 | 3 |
| Fast select driver | 0 50 0 49 12 33 63 13 63 15 51 30 | 3 |
| Shorter sign replica in swenable, fine reset 0.19 ns longer, signal followers at m=20 | 0 49 0 48 13 33 63 14 63 15 50 31 | 2 |
| Stage-2 pair at w=8u l=0.5u | 0 49 0 48 14 32 63 15 62 16 50 31 | 2 |
| Fine reset 0.35 ns after the CLK4X edge | 0 48 0 47 14 32 63 15 63 16 49 31 | 1 |

The last configuration with the signal followers back at m=16 gave the same codes, so they stay at m=16. Precharging both fine lines to VDDA in p1, so that both fall when the swap closes, made the two codes next to zero worse (30 for 32, 33 for 31) and was dropped.

What is left at tt without trim is an over-read of about one code near |x| = 16 LSB and at the ends. Part of it is the hold node. The follower output still moves for a few hundred ps after the sampling instant, and its gate-source capacitance carries about 0.9% of that step into the held value, in the direction of the step (199 mV held for a 193.75 mV input after a -394 mV sample).

## What is still open

With the calibration search in the same transient, the adc bench reads 3.0 LSB and 7 missing codes at tt (signoff/pending). The fine bank over-reads the magnitude by 1 to 3 LSB in samples right after a change of b. A lone slice (preamplifier, trim DAC and latches, signal and references from followers on ideal sources) with a 16-LSB reference step at the converter's time and the present fine reset came within 2.3 mV of its steady output at the fine latch, about 0.15 LSB at the input, and within 1.1 mV with the replica units shrunk to w=8u l=4u. ref_settle, where all 20 preamplifiers step together, shows about 1.2 LSB with ideal reference steps. So the rest of the error comes from what the preamplifiers share (vbn, the fine lines, the tap followers), which is where the next runs should look. Two things are already ruled out or qualified. A copy of the ref_settle deck at tt with 200 pF from vbn and from vbp to ground gave the same preamp_step_lsb (1.14 LSB against 1.16 LSB), so the bias lines are not the path. And ref_settle puts the coarse edges 2.05 ns after p1 rises, about 0.3 ns later than the converter does at tt now (1.75 ns in the hand runs), so its preamplifier figures are pessimistic for tt by that much time.
