# A power-down inside the reset hold cut it short

The engine holds the detector in reset for a number of frames after reset (RESET_HOLD_FRAMES) and after pd falls (PD_HOLD_FRAMES), so that the bias and its decoupling can settle before the first window. Both counts share one counter. In its first form pd's fall simply loaded PD_HOLD_FRAMES, and the counter kept running while pd was high.

That is wrong as soon as the reset hold is the longer one, which it must be for a cold start, where the decoupling starts empty. A power-down early in the reset hold then replaced what was left of it with the pd hold. With a reset hold of 100 frames and pd high from frame 10 to frame 30 after reset, the first reset frame of a trim came only 45 frames after reset, counting the frames with pd low (logic_b's long-hold run on commit e1ae611, with the old reload patched into a copy, one failure).

The decoupling that was still charging keeps its shortfall through pd, because pd opens it and holds its charge. The counter now stands still while pd is high, and pd's fall raises it to PD_HOLD_FRAMES only if less is left. With the default holds of 40 frames each the two rules give the same count, so trim_engine, which has no reset hold, behaves as before. logic_b on e1ae611 passes both runs, with the first reset frame 42 frames after reset for the default hold and 102 frames for the 100-frame hold.
