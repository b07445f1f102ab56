# hospet_sipm_frontend

A single-channel SiPM readout front end for a PET detector-module ASIC on IHP SG13G2.
Each event gives a timing edge on `disc` and a held voltage on `vout` proportional to its
charge, 1 V/pC or 0.33 V/pC as selected by the `range` pin. The SiPM node is held at the
module's `vref` by a regulated common-gate current buffer, whose output is copied by a
10:1 mirror into a gated integrator and by a 1:1 mirror into a current discriminator. A
baseline holder keeps the integrator at 300 mV between events, a peak detector holds the
result for the ADC, and a SystemVerilog sequencer started by the discriminator edge runs
the window, the hold and the resets.

```
            vref                          ith (4..40 uA)
             |                               |
 SiPM ->  in +-[ input_buffer ]-- 1:1 (cascoded) -->[ discriminator ]--> level_down --> disc
 30 pF       |  regulated PMOS CG   |                                                    |
             |  + 10:1 / 1:1 mirror +-- 10:1 --> summing node (0.3 V)             [ sequencer ] <- clk rst_n trig clear range
                                              |                                     |  window int_reset peak_arm freeze ready range_q
                       baseline_holder ------>+ [ integrator 0.1 / 0.3 pF ]--+      v  (level_up)
                        ^ frozen in an event                                +--> [ peak_detector ] --> vout
                        +----------------------------------------------------+
```

## Results

The figures below come from the `signoff run signoff/frontend.toml` and `signoff run
signoff/buffer.toml` that `.ci/run` made in a fresh clone with an empty HOME (commit
b25b1d8, whose circuits and benches are those of this commit). Every bench that holds the
input buffer runs on the drawn cells `input_buffer` and `buffer_bias`, as extracted by
`make layout`; the other blocks run on their schematics. The Netlist column says which: "buffer extracted" (the two buffer cells from their layout, the rest schematic), "schematic", "RTL" or "model".
The same rows on the schematics of every block (the last CI run before the buffer's
cells were extracted, commit b37dacb) are compared in the design notes. The crossing
corners were run with `make crossings`, outside CI, on the schematics (commit 5eca370),
and are recorded in `doc/crossings.rst`.

Each figure is the worst over tt, ss_hot, ss_cold and ff_cold unless the row names
fewer. The delay rows are taken at the `disc` pin with 20 fF on it.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| Whole-channel function checks, tt and every corner | 0 | 0 | buffer extracted | met |
| Charge gain, high range | 0.85 to 1.15 V/pC | 0.890 (ss_cold) to 1.094 (ff_cold) | buffer extracted | met |
| Charge gain, low range | 0.2805 to 0.3795 V/pC | 0.295 (ss_cold) to 0.361 (ff_cold) | buffer extracted | met |
| Charge gain, high range, 12 samples at tt | 0.85 to 1.15 V/pC | 0.970 to 1.005 | buffer extracted | met |
| Charge gain, low range, 12 samples at tt | 0.2805 to 0.3795 V/pC | 0.321 to 0.331 | buffer extracted | met |
| Charge gain, 12 samples at ss_cold and ff_cold (own row) | both ranges' limits | 0.876 to 1.114, 0.291 to 0.366 | buffer extracted | met |
| `disc` edges other than one per event, and `pileup` flags, in the gain deck at 4 uA (own row) | 0 | 0 | buffer extracted | met |
| Integral nonlinearity, 0.1 to 2 pC | at most 1% | 0.094% (tt) | buffer extracted | met |
| Integral nonlinearity, 0.3 to 6 pC | at most 1% | 0.297% (tt) | buffer extracted | met |
| Buffer current bandwidth, 30 pF, worst of `vref` 1.6, 1.8, 2.2 V | at least 100 MHz | 126.7 MHz (ss_hot); 122.8 MHz alone in `buffer.toml` | buffer extracted | met |
| Buffer loop phase margin, worst of the three `vref` | at least 50 deg | 56.2 deg (ff_cold) | buffer extracted | met |
| Discriminator delay at the `disc` pin, 4 pC at 4 uA | at most 4 ns | 3.24 ns (ss_hot) | buffer extracted | met |
| Discriminator delay at the `disc` pin, 4 pC at 40 uA | at most 4 ns | 3.89 ns (ss_cold) | buffer extracted | met |
| Equivalent noise charge, high range, 200 ns, tt | at most 10 fC | 8.73 fC | buffer extracted | met (estimate from .noise) |
| Power, idle, from a transient, tt | at most 12 mW | 5.78 mW | buffer extracted | met |
| Integrator loop phase margin, 0.1 / 0.3 pF | at least 45 deg | 72.0 / 62.7 deg (ff_cold) | buffer extracted | met |
| Baseline holder loop phase margin | at least 45 deg | 61.1 deg (ff_cold) | buffer extracted | met |
| Baseline holder loop in the start-up state (own row) | at least 45 deg | 73.5 deg (ss_hot) | buffer extracted | met |
| Buffer servo / drain regulation loops (own rows) | at least 45 deg | 68.1 / 72.2 deg (ff_cold) | buffer extracted | met |
| Discriminator clamp / idle-null loops (own rows) | at least 45 deg | 49.2 / 88.2 deg (ff_cold) | buffer extracted | met |
| Whole-channel start-up, `rst_n` released at 40 us (own row) | 0 failures | 0; `busy` low 28.0 us after the release, baseline within 0.44 mV, first event -10.3% to +10.3% | buffer extracted | met |
| Whole-channel start-up, `rst_n` released 0.2 us after VDDD is up (own row) | 0 failures | 0; baseline within 1.34 mV (ss_hot), first event -10.5% to +10.1% | buffer extracted | met |
| `rst_n` low for 100 ns inside a 2 pC window at 4 uA (own row) | 0 failures | 0; 28.5 us later baseline within 0.44 mV, 1 pC event -10.3% to +10.3% | buffer extracted | met |
| Pile-up: 1 pC 60 ns after 2 pC flagged, single 2 pC and 6 pC not, 4 uA (own row) | 0 failures | 0 | buffer extracted | met |
| Threshold: 0.8 of the setting quiet, 1.2 fires, 4 to 40 uA, `vref` 1.6 and 2.2 V (own row) | 0 wrong outcomes | 3 at ss_hot, 0 elsewhere | buffer extracted | missed, pending (R28) |
| Pedestal, the zero-charge intercept of the gain deck, 12 samples at tt | | -26.9 to +16.3 mV (high), -20.9 to +18.1 mV (low) | buffer extracted | printed |
| Peak detector tracking loop / output buffer (own row) | at least 45 deg | 55.6 / 70.5 deg (ff_cold) | schematic | met |
| Master bias after fast and slow ramps | at least 5 uA | 7.5 uA (ss_cold) | schematic | met |
| Discriminator offset after the null, 12 samples at tt (own row) | within 1.5 uA at 3 sigma | -0.83 to +0.53 uA | buffer extracted | met |
| Sequencer bench failures, unknowns after reset | 0 | 0, 0 | RTL | met |
| Baseline shift, model gain agreement | | | model | not built, pending |
| Sequencer flow slack and routing | | | | not built, pending |
| Stretch: delay at most 2.5 ns | 2.5 ns | 3.89 ns (ss_cold) | buffer extracted | missed (stretch) |
| Stretch: noise charge at most 6 fC | 6 fC | 8.73 fC | buffer extracted | missed (stretch) |

In the same run, the `channel` bench's over-range case, a 6 pC event in the high range,
drives the held peak to 2.96 to 3.55 V; the 1 pC event after it reads -0.12% to +0.55%
from 1 pC at each corner's own gain in the gain deck, and the baseline before it lies
within 2.6 mV of `vbl`.

The drawn buffer has zero DRC errors in the kit's deck and its own extraction matches its
schematic (both cells), and its planted fault (a mirror dummy's gate on the mirror gate)
fails LVS. The channel's planted faults fail their rows at every corner: the peak detector
buffer's Miller capacitor drawn a tenth of its value fails the output buffer's
phase-margin row, and the holder's start-up control wired to `rst_n` fails the early
release row.

The project adds rows of its own for the loops that no limit names (the buffer's servo
and drain regulation, the discriminator's clamp and idle-null loops, the peak detector's
output buffer, the holder in the start-up state), for the discriminator's idle behaviour
and offset, for the gain under mismatch where it lies nearest its limits, for the
channel's start-up, for the level shifters' safe state and for the noise estimate's
independence of the sweep's end, and for `disc` edges and `pileup` flags that no event
caused. All of them are met in CI. `signoff/pending` lists what is not met or not built
yet, each with its reason: the buffer's headroom at `vref` 2.2 V, the model and its rows,
the sequencer's flow, two planted faults, the datasheet, the eight-channel step and the
threshold row of design review R28.

The last clean CI run (commit a5772b4, the circuits and benches of this commit) took
2605 s of wall time on eight cores, three simulations at a time, and 110.5 minutes of
CPU time (user and system of every process that `.ci/run` waited for). The gain deck's
40 runs took 42 minutes of it, the channel and linearity decks 11.7 and 10.8, the
early-release deck 7.2, the start-up deck 4.0, the threshold and pile-up decks 3.3 and
3.2 (each bench's runs summed from its run folders), and the channel's two faults 513 s
of wall time. The same circuits and benches took 104.6 minutes in the run of commit
b25b1d8 and 169.9 minutes in that of commit bbe5e80, when each deck took 1.2 to 1.9
times as long as in b25b1d8's run, so the CPU time moves with the machine's speed. On
the machine of earlier runs a whole-channel run took 1.07 times its time alone with
three at once, 1.26 times with four and about 1.65 times with eight, and its speed alone
varied by a fifth over the day. The design notes give the measurements.

## Commands

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE and its Icarus
co-simulation (`ivlng`), Icarus Verilog 13, Magic and KLayout, Python 3.11 and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

The test command builds everything from source (the sequencer for co-simulation and the
drawn buffer's GDS), runs the unit tests, runs `signoff run` whole on every configuration
in `signoff/` (`buffer.toml`, the drawn buffer alone, and `frontend.toml`, the channel)
and prints the pending list. It runs at most three simulations at a time (`make check
JOBS=N` sets another number), since each whole-channel run costs more CPU time the more
run beside it:

    make check

The main job runs the whole channel at the typical corner and prints the held peaks of
a short event train:

    make demo

`make layout` builds `build/layout/input_buffer.gds` and `build/layout/buffer_bias.gds`
from the Magic scripts in `layout/`, and the netlists that the sign-off simulates for
them, `build/layout/CELL_extracted.spice`: Magic's hierarchical extraction
(`layout/extract.tcl`, capacitance only) flattened by `frontend/extraction.py`, which
joins the fingers of each drawn device into one instance of `ng` fingers with summed
junction areas and perimeters and keeps every wiring capacitor. `make layout-plot` redraws their pictures in
`doc/`. `make crossings` runs each block's shortest bench at the corners that the
sign-off set does not cross and writes `doc/crossings.rst`; it is not part of CI.
`.ci/run` makes a Python environment with the packages in `requirements.txt` and calls
`make check`.

## Blocks and pins

Each block is a hand-written SPICE subcircuit in `spice/`, one block a file, on sg13_hv
MOS with rsil, rppd and cap_cmim passives. `spice/channel.spice` wires them with the
sequencer interface (`spice/sequencer_interface.spice`), which co-simulates
`rtl/sequencer.sv` in Icarus through ngspice's `d_cosim`, with kit standard-cell buffers
and level shifters around it. The benches in `tb/` include the top netlist.

| Cell | Content |
|---|---|
| bias_generator | constant-gm reference on rppd with start-up, five 10 uA legs |
| buffer_bias | the buffer's bias references, the input source's reference and gate filter with its start-up bypass, the replica and servo of the amplifier's common level (drawn) |
| input_buffer | regulated PMOS common gate, 200 uA input source, common-centroid 10:1 and cascoded 1:1 mirrors (drawn) |
| integrator | two-stage Miller op-amp, 0.1 + 0.2 pF cap_cmim, range switch, hard and soft reset, coarse cancel, start-up soft reset and cancel-filter bypass |
| baseline_holder | clipping error transconductor, hold capacitor, freeze, correction output, start-up output mirrors |
| pileup_detector | slope of the integrator's output against its own filtered copy, gated by the window, for a second event while `disc` is high |
| discriminator | cancel and threshold sources, clamped comparison node, idle-null loop, inverters |
| peak_detector | PMOS-mirror rectifier, hold capacitor, reset and hold switches, buffer into 2 pF |
| level_up, level_down | shifters between VDDD and VDDA |

Device areas are the sum of gate, resistor and MIM areas of each schematic, and the
drawn cells' areas are those of their layouts. Bias filters and hold capacitors returned
to VDDA are thick-oxide PMOS capacitors, which count as MOS.

| Cell | MIM (um2) | MOS (um2) | Resistors (um2) | Drawn (um2) |
|---|---|---|---|---|
| bias_generator | 324 | 1,725 | 16 | |
| buffer_bias | 1,224 | 10,109 | 128 | 39,248 (414 x 95 um) |
| input_buffer | 324 | 2,675 | 582 | 25,894 (126 x 205 um) |
| integrator | 1,270 | 5,616 | 269 | |
| baseline_holder | 324 | 5,644 | 144 | |
| discriminator | 1,789 | 465 | 0 | |
| peak_detector | 1,861 | 1,011 | 238 | |
| level_up (six) | 24 | 48 | 0 | |
| pileup_detector | 269 | 49 | 48 | |
| level_down (two) | 0 | 4 | 0 | |
| channel | 7,409 | 27,346 | 1,425 | |

No MIM device is larger than 1,332 um2.

![input buffer layout](doc/input_buffer_layout.png)
![buffer bias layout](doc/buffer_bias_layout.png)

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | analog | SiPM anode, held at `vref`; current flows in |
| vref | input | 1.6 to 2.2 V | SiPM node voltage |
| vbl | input | 0.3 V | baseline reference |
| ith | input | 4 to 40 uA | threshold current, drawn out of the pin |
| range | input | VDDD | 0 selects 1 V/pC, 1 selects 0.33 V/pC; latched in IDLE |
| clk, rst_n | input | VDDD | 100 MHz sequencer clock; reset, active low, which starts the 28.5 us start-up (see Start-up) |
| trig | input | VDDD | opens a window as a discriminator edge does; it must arrive before the charge or within 5 ns of its start |
| clear | input | VDDD | readout done, releases the hold |
| disc | output | VDDD | timing edge; the delay rows are taken with 20 fF on the pin |
| valid, busy, pileup | output | VDDD | peak held; channel busy, and high through the start-up; a second event in the window or the hold (see Pile-up) |
| vout | output | 0.3 to 2.55 V | held peak, into a 2 pF ADC sampling load; an over-range event drives it up to 3.55 V at VDDA 3.3 V, with no flag |
| vdda, vddd, vss | supply | | 3.3 V, 1.2 V, ground |

## Start-up

Hold `rst_n` low while VDDA and VDDD come up. `rst_n` low puts the analog side into its
start-up state at once: the input source's and the coarse cancel's gate filters are
bypassed, the holder's output is mirrored twenty-fold, the integrator's soft reset is
lowered and its hard reset is on, so that the slow loops settle in microseconds instead of
the filters' 50 ms and 0.2 s, and an event's charge is drained. After `rst_n` rises the
sequencer keeps the start-up state for 1,800 clock cycles (18 us at 100 MHz), then
releases the three start-up controls together on one slow edge of about a microsecond
and ends the hard reset. The loops then settle for 1,000 more cycles. `busy` is high from
the fall of `rst_n` until 28 us after its rise, and no `disc` edge is taken as an event
until then. `disc` may toggle during the start-up state of a power-up while the
references settle.

| Start-up figure | Value |
|---|---|
| `rst_n` low time, least | 100 ns |
| earliest release of `rst_n` | as soon as VDDD is up |
| settle time, from the rise of `rst_n` to reading right | 28.5 us |
| `busy` meanwhile | high |

These figures hold for VDDA rising from 0 in 10 us or faster and VDDD following it. The
start-up count was sized at ss_cold, where a release 0.2 us after VDDD is up found the
holder's hold node still slewing 15 us later. A reset at any time, inside an event's
window too, brings the channel back within the same settle time.

The whole-channel benches check this at every corner on the drawn buffer cells:
`channel_early_release` ramps VDDA from 0 in 10 us and VDDD 1 us later, releases `rst_n`
0.2 us after VDDD is up, reads a 1 pC event, then pulls `rst_n` low for 100 ns inside the
window of a 2 pC event and reads a 1 pC event after the settle time; `channel_startup`
releases `rst_n` at 40 us. Both check that `busy` falls within the settle time, that the
baseline lies within 10 mV of `vbl` before each event, that no `disc` edge comes after
the start-up state, and that each 1 pC event reads within 15%. These two decks clock the
sequencer at 5 MHz until the start-up ends, with its start-up counts divided by twenty,
so the analog side sees its controls at the times above for a twentieth of the clock
edges; the logic bench checks the counts themselves at 100 MHz.

## Pile-up

`pileup` is set by a second `disc` edge in the window or the hold, and by a second rise of
the event current inside the window while `disc` is still high from the first event. The
pile-up detector compares the slope of the integrator's output with its own filtered
copy, so it sees a new event riding on the decay of the first. At 4 uA and tt, a 1 pC
event 50 or 60 ns after a 2 pC event is flagged and one 20 or 40 ns after it is not,
because it merges into the first event's rise (runs by hand on the `pileup` deck). The
`disc` edges during the 50 ns hard reset that follows a window opened by `disc` are not
taken as events, because that reset kicks the input and can fire `disc` after a
full-scale event. The `pileup` deck checks at every corner that 1 pC 60 ns after 2 pC sets
the flag and that a single 2 pC or 6 pC event does not.

## Threshold

The threshold that the channel applies differs from the `ith` setting by the corner. The
`threshold` deck fires pulses of the bench shape (1 ns rise, 40 ns decay) whose peak
current is 0.80 to 1.20 of the setting in 0.05 steps, at `vref` 1.6 and 2.2 V, and gives
the smallest that fires, the worse of the two `vref` values (CI run of commit b25b1d8).
0.80 is the sweep's lowest step, so an entry of 0.80 means 0.80 or less:

| Corner | 4 uA | 10 uA | 20 uA | 40 uA |
|---|---|---|---|---|
| tt | 1.10 | 1.00 | 0.95 | 0.90 |
| ss_hot | 0.90 | 0.85 | 0.80 | below 0.80 |
| ss_cold | 1.00 | 0.95 | 0.90 | 0.85 |
| ff_cold | 1.20 | 1.05 | 1.00 | 0.95 |

At ss_hot a pulse peaking at 0.8 of the setting fires at 20 and 40 uA, and at 40 uA one of
half the setting fires too (design review R28), so the `threshold_outcomes` row is unmet
there and stands in `signoff/pending`.
