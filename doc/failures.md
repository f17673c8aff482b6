# Design failures

Each failure met while the loop was built, with its cause and its fix. Block failures come first, then those of the closed loop.

## Logic

**State assignment rejected by Icarus.** The next-state line `lock_next ? STATE_LOCKED : STATE_ACQUIRE` did not compile. Icarus needs a cast for an enum in a conditional expression. The assignment is written as if/else.

**Testbench model disagreed with the design at 320 edges.** In one start phase of the 3%-slow case an fb edge landed exactly on a falling reference edge (12.125 fb periods is exactly 50 ns), so the testbench's window model and the design ordered the two events differently. The swept fb edges are shifted by 0.37 ps, which no real edge can resolve.

**Co-simulation library built under an empty name.** vlnggen names its library after the first `.v` source and exits with 0 even when Verilator fails. The wrapper is linked in as `logic_cosim.v`, and the make target checks that the library exists.

**Co-simulation library not found.** ngspice lowercases a string parameter, so a library path with capitals was not found, and the outputs stayed at 0 with only a warning in the log. The loop deck gives the path relative to its run folder, and the benches fail on `Cannot open shared library` in the log.

## Closed loop

**Bring-up loop acquired in the wrong direction.** With every block as a stand-in, the loop started from a 200 ps late feedback edge and pumped down, slipping cycles until cycle 43. The stand-in PFD's flip-flops kept running while the logic held the pump off, so an fb edge during reset left `dn` set, and at release the PFD was one edge behind. Off mode now holds both flip-flops reset, as the transistor PFD does by blocking their arming, and the stand-in loop locks in cycle 19.
