Temperature-to-voltage converter
================================

The converter is not built yet. This note holds the rules that the design must meet beyond the locked specification, and grows into the converter's design note as the blocks are built.

Ramp against temperature
------------------------

The ramp current is a copy of I_r, which rises with absolute temperature, so the ramp slope rises by about 37 % from 0 to 100 C. The converted reading is the time at which VRAMP crosses Vsen, and with a slope that follows temperature that time bends by several degrees from a straight line (second review, case 1) while the linearity and ramp rows both pass. The design must therefore either draw the ramp current from a temperature-flat source or state a decoding of the crossing time (for example T = A/(t + B)) that the datasheet gives.

An own row, ``crossing_linearity``, holds the crossing time to 1.5 C from its best-fit line (or from the stated decoding) over 0 to 100 C in 10 C steps. Its bench writes the declared temperature coefficient of res_xhigh_po into the value of R, because ngspice applies none to this device.

Bias output
-----------

The converter provides a bias current copied from I_r (port IBIAS) for the op-amp, so that no block of the library needs an ideal bias source.
