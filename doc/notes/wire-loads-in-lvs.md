# The wiring budget's wire loads fail LVS

The schematic carries the drawn core's wiring budget as kit `cparasitic` loads (20 fF on each of xp and xn, 25 fF on each of yp and yn in cells/lanvara_core.spice, 6 fF on each gyrator gate node in cells/gyrator.spice), so that a schematic run predicts the extraction. The kit's netgen setup ignores the cparasitic class, but `signoff run signoff/core.toml` stopped its LVS with "the schematic holds ideal elements, which can't be drawn", and `make pex` stopped at its first step.

The loads stay in the cells, because every schematic run must carry them. `make lvs-netlist` writes copies of the six core cells without the cparasitic lines under build/lvs, and signoff/core.toml compares the layout with those copies. signoff/lanvara.toml keeps the cells themselves: its check that the merged extracted netlist matches the schematic compares devices and nets and does not object to the loads (seen in `signoff sim signoff/lanvara.toml tune`, whose refusal named only the devices of a gm reference that was being changed).
