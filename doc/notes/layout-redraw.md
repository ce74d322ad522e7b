# Core redrawn around x and y: shorts met while drawing

The core was redrawn with x and y as straight bars, each pair's coupling caps above the pair and the mirror array apart (doc/layout.md). Each of these was found by LVS in `signoff run signoff/core.toml` and fixed in layout/lanvara_core.py.

| failure | cause | fix |
|---|---|---|
| the DAC legs and several left lanes shorted to vss | the array's vss spine was extended on Metal2 across the channel tracks | the vss track is the lowest in the channel, and only the left spine rises to it |
| tail1 shorted to vss | the T1 vss track, extended to the left lane, crossed the sense resistor's pad via | T1's vss gets its own riser |
| feed-forward caps on x left open | a drop within 0.6 um of its track used a Metal2 stub with no Metal3, so the cap's Metal3 wire did not land | a via at the pad |
| iloc shorted to vss | dummies inside a row, gates tied to vss, sat under the row's Metal1 gate line | the gate line runs on Metal2 with a via for each active unit |
| q3 to q5 shorted to the reference's level net | the band height above a row ignored the taller switches | a row's height counts every piece in it |
| vg shorted to negx's tail | a vg line ran into a mirror trunk's via | negx's vg comes through its own band and one riser where it is clear |
| the negr's drain sense resistor shorted dn to vdd | its top pad sat under the vdd band | an even number of segments, so both pads are at the bottom |
| two sense resistors overlapped | the 450 fF coupling caps widened the columns | the columns moved apart |

The twelve "Box.destroy: already destroyed" lines of the old script come from the kit's rfnmos PCell code, which prints them. The script mutes output while it makes a PCell.
