# Switch frames between channels in the chopped detector's engine

The engine reads each decision at the end of the next decision's reset frame, and only then does it know whether the channel freezes. By that time it has already set the reset frame's levels of a1 and bn, which the detector retimes into gate A taking channel 1 at fck falling in that frame and gate B taking channel n at the start of the next. With the unchopped detector the engine simply ran a second reset frame for the new channel, and that is how trim_engine still behaves. With the control table of the Sequencing section in the architecture this goes wrong in two ways.

First, the reset of Cs_a and Cs_b ends at fck falling in the read frame. If the new channel's reset frame follows directly, gate A forms a Q_1 and gate B a Q_n of the old channel in it, with the capacitors free, and the new channel's first window starts with an extra pair of pulses. The logic bench of trim_engine_b counted 9 and 9 pulses in such a window and a select that changed inside a decision (logic_b on commit 74a6c42 with the switch frames set to 0, 248 failures).

Second, the select moves on an fck rising edge, and so does the retimed bn. With one reset frame between channels, the retimed select made the new channel on the same edge where bn left channel n (logic_b on 74a6c42 with one switch frame, 7 failures, each of that kind). Gate B then sees its select and its enable switch together, so the new channel's pass gates can open for a moment, which the architecture's Detector section rules out with its break and make at least a slot apart. A select that only breaks is harmless, because a break only pulls the gate's inputs low.

The fix is two switch frames whenever a channel freezes. Both hold rst high and every gate select low. The select keeps the old channel through the first of them, while the retimed bn from the read frame runs out, and takes the new channel in the second, so the detector's select is a frame old when bn first makes in frame 1. The same two frames follow the last channel before done rises, so the select drops only after bn is off, and while a trim settles the select already shows the first channel. With two switch frames logic_b passes with no failure on 74a6c42. A full trim of three channels takes four frames more, 10 ns.

The pulses that gate A and gate B still form in the first switch frame, before the reset returns at fckq falling, reach free capacitors but no strobe, and the reset that follows clears them. The bench counts them as stray pulses (33 over its 13 cases), together with those formed for up to a frame after pd falls, while the retiming flops still hold the enables that they had when pd stopped their clocks.
