# Q code that does not hold over temperature

The held Q = 20 code from tt oscillates at ss_cold in every one of 30 mismatch samples and gives Q of 13 to 16 at ss_hot (extracted core, `signoff sim ... mc_q20` at each corner on c2ff5c9's design, doc/spread.md). The budget (extracted core and schematic, `python3 -m lanvara.budget` on the CI run of 4b3d7ab with the runs of `make budget-runs`) puts the temperature term of x at the Q = 20 code at +0.10 to +0.13 from 27 to -20 C and -0.14 to -0.21 from 27 to 85 C at tt, and -0.26 to -0.28 from ss_cold to ss_hot. Near x = 0.8 a change of 0.1 in x moves Q by up to a factor of two, so a part trimmed warm can oscillate cold. No sign-off row sees it, because every Q row trims at its own corner.

x is the negr's gn over the loss G referred to y. The gm reference holds the gyrator pairs' gm against temperature, because it replicates a pair slice, and the negr's DAC runs from the same reference current. The negr pair runs at its own current density, though, so its gm per uA still follows temperature, rising as it gets colder, while the loss it cancels does not follow it. This is the likely cause. It was read from the budget's figures and not separated by a run.

A fix would hold the negr's gm rather than its current: a second slice in the reference that replicates the negr pair at its density, or a Q code that the system retrims with temperature. Neither is built. The datasheet tells the user to retrim the code when the temperature moves, and the finding stands on the pending list (q_temperature_drift).
