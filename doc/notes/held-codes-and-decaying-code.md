# Held codes searched on the wrong netlist, and a stability row that passed on an oscillator

Two bench faults kept rows from judging the design.

The held codes were searched on the schematic by `make held-codes` and then held on the extracted core, which sat 637 MHz lower, so the held rows, q40_decay and the planted fault negx_gate_same_side failed whatever the design. `make held-codes` now builds the extraction and searches on the merged extracted core (`python3 -m lanvara.bench held --corner tt --core build/extracted/lanvara_core_merged.spice`), the netlist that the sign-off simulates.

stab_decaying held the tt best code at every corner. At ss_cold that code oscillated steadily at 1.64 GHz on the extracted core (0.285 V peak-to-peak on the negr drains), while the row read 4.15 mV, because it averages over RF periods. The bench is now a command bench. It searches, at its own corner, the highest code whose ringing decays by 1 dB in 20 ns, runs the 1 us step there, and prints the plain peak-to-peak of the last 100 ns as well (end_pp_mv, row stability_decaying_end). On the schematic it picked code 41 at tt (end 0.17 mV) and code 26 at ss_cold (end 0.31 mV), where the drain difference shows a slow swing near 1 MHz that decays from 1.3 mV at 250 ns.
