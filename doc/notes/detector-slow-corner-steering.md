# Pulses barely reached the pump at the slow corners

At ss_hot and ss_cold the first full design moved the capacitors by less than 20 mV per pulse, against about 100 mV at tt, and a 12 ps change of skew at ss_cold moved Cs_a - Cs_b by 800 mV. The pulse was about 200 ps wide at the select node, but the steering chain and the 8 um cascode gates it drove were too slow at 1.08 V. The cascode gates reached their on level only for the last few tens of ps of each pulse, so the charge depended on the width far more steeply than the current alone would give.

The pulse gates were widened, a buffer was added in front of the true and complement split, and the cascodes were halved to 4 um (pmos) and 2 um (nmos) together with their drivers and the reference cascodes. At ss_hot the source cascode gate now sits at its on level for about 120 ps of each pulse and a step is about 65 mV.

This is only a partial fix. The slope of Cs_a - Cs_b against skew is 6.3 mV/ps at tt but 35 mV/ps at ss_cold, which shows that the slow corners still run with gates that do not settle within the pulse.
