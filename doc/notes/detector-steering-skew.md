# Source and sink delivered different charge

In the first pump run the source put about 130 mV on a capacitor for each pulse and the sink took only about 85 mV. The steered cascode and its dump cascode were driven through different numbers of gates. A steered gate is the inverse of its pulse, while the dump gate is the OR of both pulses, so a single gate level cannot produce both. On the source side the dump turned off one gate delay before the steered cascode turned on, and the current source charged its drain node during that gap and then emptied it into the capacitor.

The steering now buffers each pulse and builds a true and a complement copy of it with aligned edges. The true path uses a pass gate in place of the second inverter, and a small cross-coupled inverter pair pulls the two crossings together. Source and sink charge then agree within a few percent at tt.
