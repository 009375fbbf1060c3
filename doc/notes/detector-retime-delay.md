# Retimed controls settled too late

The retiming flops first used minimum devices. int1_r fell about 300 ps after the fck edge, which left no margin before the next channel 1 pulse opens, about 360 ps after fck. The master and slave gates and the local clock inverters were widened, and the bench drives fck and mckd with drivers four times larger because each of them loads several gates.
