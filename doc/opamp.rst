Two-stage Miller op-amp
=======================

The op-amp is not built yet. This note holds the rules that the design must meet beyond the locked specification.

Bias and start-up
-----------------

The op-amp takes its bias current from the converter's IBIAS output through its own input IBIAS (second review, case 2). It has no self-biased reference of its own. Its benches drive IBIAS from the converter, not from an ideal current source, and the bias current counts within the 5 uA supply current row. The op-amp's bias mirror takes IBIAS into a diode of four nfet_g5v0d10v5 of 10/8 um in parallel, the units of the converter's core mirror. Every bench of the converter already loads IBIAS with this diode, so the converter's rows hold with the load the op-amp will be: IBIAS is 67 nA at 0 C, 73.5 nA at 27 C and 91 nA at 100 C (the converter's design note, Bias output), and the op-amp's sizing reads it from the converter's operating point.

An own row, ``startup``, runs the converter and the op-amp together from a 0 V supply ramp of 10 us, with no nodeset or initial condition, and holds the buffer output to its final value within 500 us at 0 and 100 C. A buffer that never starts from 0 V therefore cannot be signed off from benches that begin at a solved operating point.
