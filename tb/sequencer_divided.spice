* the sequencer with its start-up counts divided by twenty, for decks that clock it at
* 5 MHz until the start-up ends: the analog side then sees its start-up controls at the
* times of the chip's counts at 100 MHz, for a twentieth of the clock edges, which take
* most of the run time; the counts themselves are checked by the logic bench
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_divided.vvp"] delay=10p
