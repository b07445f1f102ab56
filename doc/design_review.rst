Design review
=============

The plan of the channel was reviewed before design by reviewers who had only the
specification and the plan. They worked concrete cases by hand from the kit's model
files and ran no simulation. A second reading of the revised plan added cases S1 to S5.
The first transistor cut was then reviewed the same way, from its benches and two
modified runs at ss_hot and the kit's DRC deck, which added cases R16 to R22. The corners,
mismatch and the drawn buffer were reviewed from the sign-off's extraction, a
finger-joined extraction and whole-channel waveforms, which added cases R23 to R28. R28
(the threshold that the pin sets) is unmet at ss_hot after four attempts and stands in the
pending list. Each case is kept below with its fix and the test or run that covers it. The status column
says what the current benches show, on the buffer's drawn cells wherever a bench holds
them, in the clean CI run of commit b25b1d8 unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The comparison node rested at VDDA and had to swing about 1.5 V on 30 fF, so a
       4 pC event at 40 uA took over 4 ns and a 1 pC event at 20 uA was lost.
     - serious
     - Node clamped near the first inverter's switching point, cascoded 1:1 output,
       delay budgeted with the mirror pole.
     - ``discriminator`` bench (delay, node swing); ``channel`` case "1 pC at 20 uA"
     - held: delay at the ``disc`` pin 2.60 to 3.89 ns on the drawn buffer, and 1 pC at 20 uA seen, at every corner
   * - R2
     - A 1 Mohm soft-reset switch driven from VDDA dumps 50 to 400 fC of channel charge
       onto 0.1 pF when the window opens.
     - serious
     - Long-channel device on a replica bias at low overdrive, gate grounded to switch
       off, half-size dummy in antiphase.
     - ``channel`` case "empty trig window within 10 mV", both ranges
     - held: empty windows within 3.4 mV at every corner
   * - R3
     - The holder kept integrating while events were ignored, leaving a 15 to 150 mV dip
       before the next event.
     - serious
     - Holder frozen for all of busy; error transconductor clips at about 50 mV.
     - ``channel`` case "event during HOLD ignored, next event unharmed"; model trains
     - held in the channel bench at every corner, with the next event 1.2 us after the pile-up; model trains not built
   * - R4
     - Centred at 0.98 V/pC, the slow capacitor corner and the budgeted losses left 2.4%
       of margin and mismatch would fail many parts.
     - serious
     - Gains centred at 0.99 and 0.330 V/pC; 10:1 ratio sigma under 2%.
     - ``gain`` bench at every corner and 12 samples
     - held: 0.890 to 1.094 V/pC over corners, centred between them (R22), 0.970 to 1.005 over 12 samples at tt
   * - R5
     - An asynchronous ``range`` change inside a window corrupted the held result, and the
       unused capacitor floated.
     - serious
     - ``range`` latched in IDLE; unused capacitor's plates tied to the summing node.
     - RTL bench; ``channel`` case "range toggled inside a window"
     - held in both benches
   * - R6
     - A bleed made the shared mirror diode a 60 to 90 MHz pole and the 1:1 output fell
       under 100 MHz.
     - serious
     - No bleed; diode idles near 200 uA; mirror pole at least 250 MHz at ss_hot.
     - ``buffer_ac`` at the 1:1 output, every corner
     - held: 126.7 MHz at worst on the drawn buffer with real loads (ss_hot, ``vref`` 2.2 V), 122.8 MHz for the drawn buffer alone
   * - R7
     - Idle currents of the discriminator were differences of large copies with about
       3 uA of offset at 3 sigma, so dark pulses fired at the 4 uA setting.
     - serious
     - Idle-null loop, frozen while busy, trims the cancel source; 1.5 uA at 3 sigma.
     - ``discriminator`` bench (idle edges, one cell does not fire); 12 samples
     - held: no idle edge and one cell quiet at every corner and in 12 samples; offset -0.83 to +0.53 uA at 3 sigma
   * - R8
     - Referring ``.noise`` to the input divided out the buffer's roll-off, so the
       estimate grew with the sweep's end.
     - serious
     - Noise current taken at the summing node, referred through the DC charge gain.
     - ENC measurement tests; ``noise`` bench prints the change between 1 and 10 GHz
     - held: tests pass, 1.7% between sweep ends
   * - R9
     - With the holder frozen, the baseline shift comes from what each event leaves
       behind, which a model of gain and droop alone would miss.
     - serious
     - Model takes the disturbance of one full-scale event from a transient.
     - model bench
     - not built
   * - R10
     - 50 V/us of slew equalled a 2 pC event's need, and the summing node's dip ate the
       10:1 output's margin.
     - minor
     - Slew 100 V/us; summing node within 50 mV at full scale.
     - ``linearity`` bench prints the summing-node excursion
     - open: 52 to 81 mV over corners against the plan's 50 mV, with the nonlinearity at 0.30% at worst
   * - R11
     - A two-flop synchroniser made the window 210 to 230 ns.
     - minor
     - Count shortened by the synchroniser's latency.
     - RTL bench
     - held: 200.2 to 209.9 ns
   * - R12
     - With VDDD off, level shifter outputs were undefined.
     - minor
     - Safe analog state while VDDD is low; level_up sized for 1.08 V at ss_cold.
     - ``startup`` bench
     - held at every corner
   * - R13
     - A module trigger 20 ns after the charge loses about 4% in the soft reset.
     - minor
     - ``trig`` must arrive before the charge or within 5 ns of its start.
     - none; a stated limitation
     - stated
   * - R14
     - A second event during a window went unflagged.
     - minor
     - ``pileup`` output.
     - RTL bench; ``channel`` bench
     - held in both benches
   * - R15
     - About 65 whole-channel transients a CI pass need about 3 CPU minutes each to fit
       30 minutes.
     - minor
     - Budget of 3 CPU minutes per whole-channel run.
     - CI log; README
     - held: 104.6 CPU minutes and 42 minutes on eight cores, three simulations at a
       time; the CPU time moves with the machine's speed (design notes)
   * - S1
     - ``clear`` reopened the channel while a 6 pC event that arrived in HOLD was still
       on the integrator, and an edge during the peak reset could open a window onto the
       old peak.
     - serious
     - After ``clear`` the channel stays busy, with the hard reset on and the peak
       detector in reset, until 300 ns after the last edge.
     - RTL bench (edges just before and after ``clear``)
     - held in the RTL bench
   * - S2
     - Mismatch was sampled only at typical, while the capacitor corners leave only about
       1.2 sigma of 10:1 ratio mismatch before the 15% gain limit.
     - serious
     - Ratio sigma budgeted from the margin at the capacitor corners; mismatch samples
       at both capacitor corners.
     - ``gain`` bench with samples at ss_hot and ff_cold
     - held: the project's 12-sample rows at ss_cold and ff_cold, 0.876 to 1.114 V/pC; ss_cold, not ss_hot, is the capacitor corner where the gain is lowest
   * - S3
     - Events below threshold open no window, so the holder integrated its clipped error
       while the soft reset drained them, and the baseline settled low.
     - serious
     - An idle clamp, diode-connected while the window is closed, stops such events near
       0.6 V, and a longer soft-reset device drains them within a microsecond.
     - model train of sub-threshold events; integrator transient at typical
     - held in an integrator transient at typical (0.08 mV shift); model train not built
   * - S4
     - Every ``trig`` capture of an event above threshold was flagged as pile-up.
     - serious
     - ``trig`` never sets ``pileup``, and the first ``disc`` edge in a window opened by
       ``trig`` passes.
     - RTL bench, both orders; ``linearity`` bench
     - held in the RTL bench, both orders
   * - S5
     - At ``vref`` 2.2 V and 3.0 V a PMOS-pair regulation amplifier has no headroom, so
       ``in`` no longer holds ``vref``, and no figure compared them.
     - serious
     - The regulation pair and its replica servo are NMOS, so neither loses its tail at 2.2 V and 3.0 V.
     - ``buffer_ac`` prints the input error at ``vref`` 1.6 and 2.2 V
     - held: within 8.8 mV at 1.6 V and 5.4 mV at 2.2 V, every corner
   * - R16
     - At ``vref`` 2.2 V and 3.0 V the regulation amplifier's loads keep about 0.28 V and its
       cascode-bias source is in triode, so at ss_hot the input resistance is 54 ohm and the
       bandwidth 121 MHz, and every buffer bench ran at 1.8 V only.
     - serious
     - At least 0.2 V of headroom at the top of the ``vref`` range at 3.0 V.
     - ``buffer_ac``, ``buffer_loop`` and ``discriminator`` at ``vref`` 1.6, 1.8 and 2.2 V,
       worst of the three
     - benches run at the three values; headroom open: the design that had it missed the
       4 ns delay, six attempts in the design notes
   * - R17
     - The delay rows were taken at the discriminator's VDDA output. At ss_hot the 40 uA
       delay was 4.10 ns at the ``disc`` pin at 1.8 V and 4.38 ns at 2.2 V.
     - serious
     - Rows taken at the pin through ``level_down`` and the pin driver; a tapered chain, a
       threshold-current sink on the second inverter and a ``sg13g2_buf_8`` pin driver.
     - ``discriminator`` bench, delay at the pin, internal delay printed
     - held: 3.89 ns at worst at the pin (40 uA, ss_cold, ``vref`` 1.6 V), 3.87 ns at ss_hot and 2.2 V
   * - R18
     - Three MIM capacitors broke MIM.g (up to 19,881 um2) and the channel carried about
       59,000 um2 of MIM.
     - serious
     - Filters and hold capacitors returned to VDDA are thick-oxide PMOS capacitors.
     - DRC of the drawn buffer; README lists MIM and device areas
     - held: no MIM device over 1,332 um2, 6,816 um2 in the channel, DRC clean
   * - R19
     - The slow gate filters (50 ms and 0.2 s) and the holder start from the operating point
       in every bench, and no run shows the channel coming up.
     - serious
     - Filters bypassed, the holder's output mirrored twenty-fold and the integrator's
       soft reset lowered while ``rst_n`` is low, then released.
     - ``channel_startup`` at every corner; ``holder_loop`` in the start-up state
     - held on the drawn buffer at every corner: baseline within 0.44 mV when ``busy``
       falls, no edge after the release, first event within 10.3%, and 73.5 degrees at
       worst in the holder's start-up loop; a release right after VDDD is up is R26
   * - R20
     - The peak detector's output buffer is a feedback amplifier with no stability figure.
     - serious
     - Its own loop break point and a phase-margin row.
     - ``peak_loop``, output at 0.3, 1.4 and 2.5 V
     - held: 70.5 degrees at worst (ff_cold); a planted undersized Miller capacitor fails it
   * - R21
     - Block benches held neighbouring nodes with ideal sources.
     - minor
     - Each block loaded with its next stage through 0 V ammeters.
     - ``buffer_ac``, ``buffer_loop``, ``integrator_loop``, ``holder_loop``
     - held in the channel's configuration, on the drawn buffer at every corner: on the
       schematics the bandwidth rose 3%, the ratio error moved under 0.02 points and the
       loop margins fell by at most 2.8 degrees (holder, ss_cold). The drawn buffer's own
       configuration, which may hold no undrawn cell, keeps held outputs and an ideal
       bias in ``tb/buffer_alone.spice``
   * - R22
     - The high range reached 1.123 V/pC at ff_cold, 2.4% inside its limit, and mismatch was
       sampled at tt only.
     - serious
     - Feedback capacitors sized so the worst corners have equal margin; samples at the
       corners where the gain lies nearest its limits.
     - ``gain`` at every corner; the project's 12-sample rows at ss_cold and ff_cold
     - held: margins within 0.4% of each other in both ranges; 10:1 sigma 0.43% against
       a budget of 1.7%
   * - R23
     - The channel's rows ran on the schematics of both buffer cells. On the sign-off's
       extraction, one MOS for each drawn finger, the whole-channel operating point failed
       at tt, ss_hot and ss_cold, and the loaded buffer benches at three corners.
     - serious
     - The project's own extraction from Magic, the fingers of each drawn device joined
       into one instance with summed junction areas and every wiring capacitor kept,
       given to both configurations as the cells' ``extracted`` netlist.
     - every row that holds the buffer, at its corners; ``tests/test_extraction.py``
     - held: every row converges and is met on the drawn cells at every corner (gain
       0.890 to 1.094 and 0.295 to 0.361 V/pC, 126.7 MHz, 56.2 degrees, 3.89 ns)
   * - R24
     - With the bias cell drawn, ``disc`` fired 4.5 to 6.4 ns after each ``rst_n`` release,
       because ``start`` ran beside ``servo_out`` (29.4 fF) and ``ready`` beside ``start``
       and ``replica_drain``, and the first event was lost as pile-up.
     - serious
     - The start-up devices stand alone at the end of their row, where no bias track
       passes; the extracted coupling of every switching net to a bias net is checked.
     - ``channel``, ``gain`` and ``channel_startup`` on the drawn cells at every corner;
       the release probed at ss_hot
     - held: no edge after the release at any corner; at ss_hot the servo output moved
       0.17 mV and the comparison node 1.1 mV; largest coupling left 3.5 fF, ``ready`` to
       ``source_reference``, which the bypass holds on 30 pF at the release
   * - R25
     - ``rst_n`` low for 100 ns inside a 2 pC window (tt, 4 uA): the holder's fast start-up
       control switched its twenty-fold mirrors on while the integrator still held the
       event, and the baseline read 245 mV after the release; three 1 pC events read 0.816
       to 0.928 pC.
     - serious
     - One slow start-up control in every block, the holder's too; the integrator in its
       hard reset through the start-up state; the sequencer's self-timed start-up below
       after every release.
     - ``channel_early_release`` (``reset_during_event``) at every corner
     - held: 28.5 us after the release the baseline within 0.44 mV of ``vbl`` and the
       1 pC event at the corners' gain (-10.3% to +10.3%)
   * - R26
     - ``rst_n`` released 4 us after VDDD was up (ss_cold): the source gate's reference
       was still settling, and 6 us later the baseline was 848 mV from ``vbl`` and a 1 pC
       event gave no ``disc`` edge.
     - serious
     - The sequencer holds the start-up state for 1,800 cycles after ``rst_n`` rises,
       then lets the loops settle for 1,000 with ``busy`` high and no edge taken; sized at
       ss_cold from a release right after VDDD is up.
     - ``channel_early_release`` and ``channel_startup`` at every corner; ``logic``
       bench (start-up count, reset in a window and during the count)
     - held: baseline within 1.4 mV before the first event, no ``disc`` edge after the
       start-up state, first 1 pC event at the corners' gain
   * - R27
     - A second event while ``disc`` is still high gave no edge, so no ``pileup``: at
       4 uA ``disc`` stays high 143 ns after 2 pC and 186 ns after 6 pC, against a 200
       to 210 ns window.
     - serious
     - A pile-up detector compares the slope of the integrator's output with its own
       filtered copy inside the window; the sequencer sets ``pileup`` on a second rise.
       ``disc`` edges during the hard reset after a window are no longer taken as events.
     - ``pileup`` at every corner; ``logic`` bench (long ``disc`` pulse with one and two
       rises, a rise outside a window)
     - held: 1 pC 60 ns after 2 pC flagged and single 2 pC and 6 pC events not, at every
       corner; a second event 40 ns or less after 2 pC is not flagged (tt)
   * - R28
     - The smallest pulse that fires is 0.5 of the setting at 40 uA and ss_hot, and 0.95
       to 1.25 at 4 uA over the corners.
     - serious
     - None kept: a replica trip level brought every ratio to 0.8 to 0.9 but put the
       40 uA delay at 4.21 ns at ss_hot, over its 4 ns limit (design notes).
     - ``threshold`` at every corner, ``vref`` 1.6 and 2.2 V
     - open: at ss_hot a 0.8 pulse fires at 20 and 40 uA, and at 40 uA one of half the
       setting fires too; 0.85 to 1.20 at the other corners
