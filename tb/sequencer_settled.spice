* the sequencer with its start-up counts cut to two cycles each, for decks that begin
* settled from their operating point and would otherwise idle through the full count
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_settled.vvp"] delay=10p
