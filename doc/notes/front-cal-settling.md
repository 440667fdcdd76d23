# Hold tie and fine lines in calibration

With cal high, the T/H still tracks in p1 and then ties the two hold nodes, and the swap drives both fine lines from inp through its straight switch and the equalizer. We ran this at tt with a full-scale DC input (0.41 V and 0.01 V) and read the differences at p4, where the fine latches decide.

In the first cut the hold nodes still differed by 0.9 mV at p4 and the fine lines by 8.8 mV. Both are offsets that the trim search would take for slice offsets. The tie switch (2 µm) against 1.6 pF had a time constant of about 1.3 ns, and the equalizer (4 µm NMOS, 8 µm PMOS) left finen about 0.5 ns behind finep.

The tie switch is now 8 µm and the equalizer 8 µm NMOS with 24 µm PMOS. At p4 the hold nodes then differ by 35 µV and the fine lines by 0.57 mV. The larger equalizer costs about 10 ps of fine-line settling in normal operation at ss_cold, where the line still settles 0.8 ns before p4.

A second fault showed only at ss_cold. The straight positive switch was held closed for as long as cal was high, so its bootstrap capacitor was never charged and the switch did not conduct (finep stayed 0.32 V below inp). That switch now opens with swen in calibration too, and its bootstrap recharges in every p1. The second period of the same run then gives 3 µV between the hold nodes and 0.11 mV between the fine lines at p4 at ss_cold, and 5 µV and 0.07 mV at tt.
