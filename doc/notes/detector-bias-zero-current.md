# Detector bias found a state with no current

The first detector bias fed the sink cascode level vcn from a copy of pbias, while the pmos reference branch was itself cascoded by vcn. The DC operating point at every corner settled with vcn near 0.27 V and almost no current in the pump, because the loop through the two cascoded references has a second stable point with every branch off.

We now feed vcn from a copy of the vcp branch, which hangs on nbias alone. The bench current sets nbias, nbias sets vcp, and vcp sets vcn, so no loop is left and the bias needs no start-up circuit.
