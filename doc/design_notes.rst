Design notes
============

Each design failure met while building the channel is kept here with its cause and
fix. Attempts at a limit that is still missed are listed under the block.

Input buffer
------------

* A plain mirror diode at 0.84 V of drain left the 10:1 copy, at 0.3 V, 5.5% low, and a
  fixed-gate cascode still moved the ratio by 2 to 4% with current. The diode's drain is
  now regulated to the copy's drain through PMOS followers, which holds the ratio within
  0.6% at any current.
* A regulation amplifier with its loads to VDDA could not follow ``vref`` from 1.6 to
  2.2 V. Its common node is now set by a slow servo that compares a replica of the input
  path with ``vref``, and both the servo pair and the regulation pair are NMOS, so
  neither loses its tail at 2.2 V and 3.0 V.
* The servo amplifier's output sat below its input pair's source and was in triode,
  which left 17 dB of loop gain and 12 mV of error. An NMOS level shifter now sits before
  the common-node follower.
* A PMOS source feeding the common node had 0.16 V left at ``vref`` 2.2 V, 3.0 V and
  ss_hot. The loads now carry 10 uA more than half the tail, so the node only sinks, and
  the cascode gate comes from a node raised 0.4 V.
* The input pair's drain capacitance on the gain node cost about 15 degrees of phase
  margin. The pair is now cascoded.

* At ``vref`` 2.2 V and 3.0 V the regulation amplifier's PMOS loads keep about 0.28 V and
  its cascode-bias source falls into triode, so at ss_hot the input resistance rises to
  54 ohm and the bandwidth at the 1:1 output falls to 121.7 MHz (``buffer_ac``, extracted
  buffer). The cascode gate would have to sit within 0.21 V of VDDA there, so no source
  can keep 0.2 V. Attempts, each run with ``buffer_ac``, ``buffer_loop`` and the
  ``discriminator`` bench at the four corners:

  1. Cascodes removed, loads widened to 288/1 um with 330 ohm of degeneration, load
     resistors raised to 22 kohm, load bias 19.6 um, servo loads 32 um and shifter
     16 um: 0.215 V of headroom at worst, but 119.6 MHz and a 40 uA delay of 4.29 ns at
     ss_hot (with the first-cut discriminator), over the 4 ns limit. The 288 um loads
     put about 230 fF of drain-gate capacitance on the gain node.
  2. 33 kohm loads: 4 MHz more, 5 degrees less margin, input error 15 mV.
  3. Loads of 144/0.5 um: 4 MHz more, ENC 10.0 fC, input error 12 to 15 mV.
  4. Undegenerated 192 um loads: 5 MHz more, ENC 10.04 fC, headroom 0.198 V.
  5. Pair of 300/0.9 um: 39 degrees of loop margin.
  6. Follower of 120 um at 100 uA: 0.275 V of headroom but slower.

  None gave the headroom without losing the delay limit, so the first-cut amplifier is
  kept and the headroom stays open.
* The 30 pF source-gate filter and the two 5 pF decoupling capacitors were MIM devices
  over the kit's 5,625 um2 limit. They are thick-oxide PMOS capacitors returned to VDDA.
  Ten 30/25 um devices on the gate made the operating point fail without warning; one
  280/25 um device of 14 fingers converges.
* Drawn, the first layout gave 147 MHz at tt against 193 MHz on the schematic and
  50.2 degrees of loop margin at ff_cold, because every row had its own wiring channel and
  ``load_in`` carried 148 fF. Facing rows now share a channel, the cascodes and follower
  face the loads, and the fast nets take the tracks nearest their row, so ``load_in``
  carries 35 fF, the mirror gate 160 fF and the margin is 57 to 61 degrees.
* A dummy unit of the mirror array left with its gate on the mirror gate conducts as an
  extra diode unit. LVS catches it, and it is kept as a planted fault.
* With the sign-off's extraction of both buffer cells, which writes one MOS for each drawn
  finger (214 in the core), every whole-channel operating point failed at ss_hot and
  under mismatch at tt, and at three of the crossing corners: gmin stepping, source
  stepping and the transient operating point all failed and every node read NaN. The
  cause was narrowed with the ``channel`` deck at ss_hot. With ``input_buffer`` extracted
  and ``buffer_bias`` from its schematic the operating point failed, and the other way
  round it converged. With the fingers of each device joined back into one instance the
  operating point converged, while every other change kept it failing: the parasitic
  capacitors and the floating resistor-body nodes removed, the resistor segments
  joined, junction areas and ``pre_layout`` dropped, every finger in one orientation,
  ``gmin``, ``pivrel``, ``abstol``, ``rshunt=1e12``, KLU, ``optran``, and more gmin and
  source steps. Splitting the fingers of any quarter of the devices converged, and half
  of them failed.

  The project therefore extracts the drawn cells itself. ``make layout`` extracts each
  cell hierarchically with Magic, with every inner net named from the wiring plan, and
  ``frontend/extraction.py`` flattens the result, joins the fingers of each drawn device
  into one instance of ``ng`` fingers with the summed ``as``, ``ad``, ``ps`` and ``pd``
  (each finger's areas on the side of the net they touch) and ``pre_layout=0``, and keeps
  every wiring capacitor. Magic leaves the capacitance of each resistor body on a net
  that touches no device, which has no dc path and made the operating point singular,
  so that capacitance is split between the resistor's two ends. The units of the mirror
  array stay separate devices, as in the schematic. Both configurations take this
  netlist through the cells' ``extracted`` key, and the sign-off matches it against the
  schematics: 1,557 fF of wiring in the core and 2,016 fF in the bias cell.

  Joined fingers keep the mismatch right, because the kit's mismatch model draws each
  instance's threshold and mobility deviations with a sigma of one over the square root
  of its whole gate area (``w`` is the total width), so one instance of n fingers draws
  what the drawn device gives. Fingers written as separate devices would each draw
  their own deviation with the sigma of one finger, which averages to the same spread
  for the device but makes the instance count depend on the drawing.

  On this netlist every row of the channel converges and is met at its corners in
  ``signoff run signoff/frontend.toml`` (run on commit 6809c16, outside CI). The drawn
  buffer against the schematic (the last clean CI run on the schematics, commit b37dacb):

  .. list-table::
     :header-rows: 1

     * - Row
       - Schematic
       - Drawn cells
     * - Charge gain, high range, corners
       - 0.890 to 1.094 V/pC
       - 0.889 to 1.094 V/pC
     * - Charge gain, low range, corners
       - 0.295 to 0.361 V/pC
       - 0.296 to 0.361 V/pC
     * - Charge gain, high / low range, 12 samples at tt
       - 0.984 to 1.008 / 0.325 to 0.332 V/pC
       - 0.969 to 1.004 / 0.321 to 0.331 V/pC
     * - Charge gain, 12 samples at ss_cold and ff_cold
       - 0.888 to 1.117 / 0.295 to 0.368 V/pC
       - 0.875 to 1.114 / 0.291 to 0.367 V/pC
     * - Nonlinearity, high / low range
       - 0.121 / 0.281%
       - 0.114 / 0.279%
     * - Buffer bandwidth, worst
       - 124.6 MHz (ss_hot)
       - 126.7 MHz (ss_hot)
     * - Buffer loop margin, worst
       - 58.7 degrees (ff_cold)
       - 56.2 degrees (ff_cold)
     * - Delay at the ``disc`` pin, 4 / 40 uA
       - 3.17 / 3.81 ns
       - 3.25 / 3.89 ns
     * - Noise charge, tt
       - 8.73 fC
       - 8.73 fC
     * - Idle power, tt
       - 5.73 mW
       - 5.74 mW
     * - Discriminator offset, 3 sigma of 12 samples
       - -0.70 to +0.50 uA
       - -0.83 to +0.53 uA

  The samples draw other deviations on the drawn cells, since the extraction names and
  orders the devices differently, so the spread under mismatch is compared as a range.

* With the bias cell drawn, ``disc`` fired 4.5 to 6.4 ns after every ``rst_n`` release of
  the ``channel`` and ``gain`` decks (tt and ss_hot), and the first event was taken as
  pile-up. The start-up control ``start`` ran on the channel track beside ``servo_out``
  across the whole cell (29.4 fF), so its 0.38 V step at the release moved the servo's
  1.35 pF by 7 mV and the mirror gate by 9 mV, and the comparison node fell 70 mV.
  ``ready`` lay beside ``start`` (12.1 fF) and ``replica_drain`` (5.4 fF). The start-up
  devices and their capacitor now stand alone at the left end of their row, where no
  bias track passes on its way to the trunks, so the two switching nets run only beside
  the supplies and the two nets that the bypass joins. In the own extraction ``start``
  couples 0.64 fF to ``source_gate`` and 0.61 fF to ``source_reference``, ``ready``
  3.5 fF to ``source_reference`` (which the bypass holds on the 30 pF gate at the
  release), ``ready`` and ``start`` 0.44 fF to each other, and no other pair of a
  switching net and a bias net reaches 0.01 fF. In the ``channel`` deck at ss_hot, run
  by hand with the inner nets saved, the servo output moved 0.17 mV, the mirror gate
  0.38 mV and the comparison node 1.1 mV within 100 ns of the release, and ``disc``
  stayed at 0 V. The ``channel``, ``gain`` and ``channel_startup`` rows are met on the
  drawn cells at every corner.
* Two wells placed back to back merge, which shorted ``source_reference`` to VDDA in the
  bias cell, and a single-segment 0.5 um rppd brings both ends out on one column, which
  shorted ``XRload_bias``. The substrate row now separates the wells and such resistors
  have two segments. A finger under 0.5 um gets no drain vias from the generator, and an
  eight-finger 1 um switch matched only when drawn as one finger.

Discriminator
-------------

* A first-stage rail referenced to VDDA moved the idle drive level with the supply, so
  at ff_cold with a 4 uA threshold the output stayed high. The rail is now referenced to
  ground.
* A 2 um clamp pinned its gate at 0 V at 40 uA on the slow corners, which cost 0.3 ns.
  The clamp is now 6 um wide.
* The 1/10 mirrors of the idle-null loop, built with unequal finger widths, put a 25%
  error on the clamp target. They now use equal fingers.
* The stretch delay of 2.5 ns is missed at 40 uA at every corner (3.26 to 3.90 ns) and at
  4 uA except at ff_cold. Within the band the input resistance rises toward 50 ohm
  against 30 pF and the mirror adds about 0.45 ns, so the buffer alone takes 2.7 ns at
  typical to deliver 40 uA. Attempts: a half-area 1:1 copy with a smaller cascode
  (0.25 ns gained); a 300 uA regulation tail with lower load resistance (0.1 ns gained);
  a feedback clamp and a current-comparison clamp (kept), and a positive-feedback
  capacitor and other stage sizes (reverted).
* The delay rows were taken at the discriminator's own output, and ``level_down`` with the
  pin driver adds about 0.2 ns. The bench now drives the ``disc`` pin through the
  channel's own chain and takes each row as the worst of ``vref`` 1.6, 1.8 and 2.2 V.
  Attempts at the 40 uA delay at ss_hot and 1.8 V, at the pin: first cut 4.05 ns; the
  chain tapered and a ``sg13g2_buf_8`` pin driver 3.97 ns; two stacked rail diodes, which
  helped the cold corners only, 3.97 ns; a sink of the threshold current on the second
  inverter 3.81 ns; that sink at 2.5 times the threshold with a stronger pull-up 3.64 ns.
  With the drawn buffer the worst is 3.87 ns (ss_hot, ``vref`` 2.2 V).
* One stage fewer flips the polarity of ``disc_core``, and both the sequencer's bridge and
  the pin need a rising edge. A single falling-input shifter with an hv PMOS on VDDD turns
  on only near the end of its swing and cost 0.11 ns, so the chain is tapered instead.
* The clamp loop had 38 to 45 degrees of margin at both 4 and 40 uA, because the common
  drain of the cancel and threshold sources rang with the loop near 100 MHz. A 0.25 pF
  capacitor from that node to VDDA and a 2/0.5 um first-stage source give 47.9 to 56.5
  degrees at a cost of about 0.09 ns.
* One long rail diode in strong inversion moved the idle drive by +3.4 mV/K, so the second
  inverter switched before the clamp was cut off and the 4 uA threshold read 2.3 uA at
  ss_hot. Two stacked diodes in moderate inversion, a stronger second pull-up and a sink
  of 2.5 times the threshold current bring the error to -0.57 uA there.
* The idle-null 1/10 copies of 1/1 and 2/1 um left a 3-sigma band of -1.62 to +1.45 uA.
  Copies of 2/2 and 4/2 um halve it. The offset row samples it over 12 seeds at tt.
* The threshold that the pin sets is not the one applied (design review R28). The
  ``threshold`` deck fires pulses of the bench shape whose peaks are 0.80 to 1.20 of the
  setting in 0.05 steps, at ``vref`` 1.6 and 2.2 V; 0.80 is its lowest step, so an entry
  of 0.80 means 0.80 or less. On the circuit as it stands the smallest pulse that fires
  (CI run of commit b25b1d8) is, at 4, 10, 20 and 40 uA: 1.10, 1.00, 0.95, 0.90 (tt);
  0.90, 0.85, 0.80 and half the setting (ss_hot, the last from design review R28); 1.00,
  0.95, 0.90, 0.85 (ss_cold); 1.20, 1.05, 1.00, 0.95 (ff_cold). A slow ramp measured the
  clamp current still flowing when the second inverter switches, as a fraction of its idle
  value: 7.4% at 4 uA and 63% at 40 uA at ss_hot, 0.1 to 1.6% at tt and ff_cold. The
  inverter's level and the clamp's cut-off move apart over the corners, so no fixed sink
  fits them all. The buffer's peak gain also moves the ratio: at ss_hot a pulse reaches
  the node at 0.85 of its peak, at ff_cold at 1.17. Attempts, with ``discriminator`` and a
  delay deck of the same chain at ss_hot, ``vref`` 2.2 V:

  1. The 2.5-fold trip sink replaced by a replica: a diode from the node of four clamp
     widths at a tenth of the threshold copies the clamp's cut-off level at 2.5% of the
     threshold, a copy of the second inverter sits on it, and its surplus current is
     mirrored into the second inverter's sink. The switch point moved to 3.5 to 6.4% of
     the clamp current at ss_hot and ff_cold, and the ratios to 0.8 to 0.9 at every
     corner (two wrong outcomes at ss_hot and two at ff_cold, where the clamp loop's
     overshoot on a 0.8 pulse reaches the new level). The 40 uA delay at ss_hot rose to
     4.21 ns, over its 4 ns limit, because the early trip was what held it.
  2. Attempt 1 with the second inverter, the replica and the sink doubled: 4.25 ns, the
     extra load slowing ``clamp_drive``.
  3. Attempt 1 with the replica at 12 um (a 5% level): 4.15 ns.
  4. Attempt 1 with the first stage at 20 uA: 4.18 ns.

  The circuit is kept as it was and ``threshold_outcomes`` stands in the pending list. A
  deeper replica level (about 0.5%) should lift every ratio by about 0.1, but it needs
  about 0.3 ns found elsewhere at ss_hot and 40 uA: the buffer takes 3.26 ns to deliver
  40 uA there. In the deck, corners every 0.5 ns over the first 12 ns of each pulse hold
  the time step; with a free step the clamp drive peaked about 15 mV higher on a 0.8 pulse
  and flipped a close outcome.

Pile-up detector
----------------

* A second event while ``disc`` is still high gave no edge, so no ``pileup`` (design
  review R27). The first comparison tried watched the discriminator. Attempts, by hand at
  tt with 2 pC and then 1 pC 60 ns later at 4 uA:

  1. A copy of the clamp-sense current: the clamp carries the threshold minus the
     signal and turns off once the event crosses the threshold, so while ``disc`` is high
     ``clamp_sense`` only drifted down (0.525 to 0.444 V) and showed nothing of the
     second event.
  2. The buffer's regulation node through a follower and a capacitive-feedback amplifier
     of gain 12: the input gate and the feedback device's channel cut the feedback
     fraction to about 0.06, so 11 mV gave 46 mV over 15 ns.
  3. The same with 100 and 10 fF and a PMOS feedback device: that device conducted at
     0.8 V and diode-connected the amplifier.
  4. The regulation node through an 8 ns RC into an NMOS pair: the follower's 20 kohm
     lost a third of the 8 mV signal, and the pair gave a gain of about 2.6 at speed.
  5. The comparison node (141 mV fall after 2 pC, but 38 mV after 6 pC and 13 mV after
     12 pC) against its low-passed copy: the first pulse lasted 50 ns, and the first
     event's decay left the filtered copy 14 to 25 mV low, which ate the second event's
     30 to 45 mV.
  6. A slope detector on the comparison node: its node took 35 ns to recover, and a few
     microamperes could not lift the decision node within the 4 ns of the fall.

  The detector now watches the integrator's output, whose slope is the event current
  scaled up: a second event makes it jump again, by a factor of three or more for 1 pC
  60 ns after 2 pC. A 0.1 pF capacitor turns the slope into a current in a diode with
  2 uA standing, a twofold copy is compared against a once-copy filtered over 20 ns and
  raised to 0.85 of the fast one with 1 uA of margin, and a decay never trips it. The
  output is gated by the window. Steps: 50 fF with a filter on the diode's gate never
  fired on the second event, because the filter loaded the diode; 100 fF at 0.5 uA
  stretched the first pulse to 35 to 60 ns; a plain inverter on the comparison node
  resolved only a few hundred millivolts near VDDA, so the trip is now a PMOS against a
  2 uA sink and an NMOS holds the node above about 2 V. A 1 pC event 50 or 60 ns after
  2 pC is flagged at tt, one 20 or 40 ns after is not (it merges into the first pulse).
* With the detector in place the pile-up deck at tt still flagged a single 2 pC event:
  the hard reset at the end of its window kicked the input, and ``disc`` fired 2 and
  7 ns after the window closed, which the sequencer took as an event in the hold. The
  same happened without the detector. The sequencer now ignores ``disc`` edges during the
  hard reset that follows a window opened by ``disc``; an empty ``trig`` window still
  takes them.

Integrator
----------

* The window state has no DC path, so its operating point failed at ff_cold with
  worst-case passives. The stability bench adds 100 Mohm across Cf and a ``.nodeset``.
* The soft reset's dummy drew charge from the replica bias node and dipped it by 43 mV,
  and its recovery leaked 3 mV into the summing node. That node now has 1 pF.
* Flicker noise of the coarse cancel's 10 uA reference passed its filter. Larger,
  degenerated NMOS mirrors and a 1.7 Mohm MOS filter resistor cut it, after which the
  reference had no drain headroom at 3.0 V and the cancel fell to 13 uA, which smaller
  resistor drops fixed. Body effect in the degenerated cancel PMOS and a PMOS filter that
  stayed off at 3.0 V gave a wrong cancel current, so the PMOS devices now sit in their
  own wells and the filter is an NMOS with its gate at VDDA.
* A 2 um hard-reset switch left a 45 mV pedestal when it opened, which the soft reset
  drained in about 0.5 us, so the baseline before the next event was up to 13 mV high in
  the channel bench. The switch is now 0.6 um with a half-size dummy in antiphase, and
  the pedestal is about 1 mV.
* Centred at 1.017 V/pC, the high range reached 1.123 V/pC at ff_cold, 2.4% inside its
  limit, against 8.0% at ss_cold. The feedback capacitors are 8.21 and 11.58 um a side,
  which leaves 5.1% and 5.3% to the two limits in the high range and 5.1% and 5.2% in the
  low range (``gain`` at ss_cold and ff_cold).
* The coarse cancel's 20 pF MIM gate filter broke the kit's 5,625 um2 limit. It is a
  thick-oxide PMOS capacitor returned to VDDA.
* At 4 uA, a 1.5 pC event in the high range gave a second ``disc`` edge 212 ns after the
  first and set ``pileup``, at tt and ff_cold (seen in the gain deck with ``disc`` saved).
  The 0.6 um hard-reset switch dumped the feedback charge in about 1 ns, faster than the
  op-amp could follow, so the summing node jumped from 0.3 to 1.19 V; through the buffer's
  copies the comparison node dipped 43 mV and the clamp's first stage crossed the second
  inverter's threshold. The switch is now 0.3/9 um, about 100 kohm (10 and 30 ns against
  the two feedback values), with its dummy scaled to 0.3/4.5 um: the summing node now
  peaks at 0.43 V, the output is back at 0.30 V within the five hard-reset cycles in the
  high range, and the comparison node moves the other way. The gain deck now fails on any
  ``disc`` edge other than one per charge and on a ``pileup`` flag, and caught the old
  switch at tt (three failures). The high range's gain fell 0.25% at tt, ss_cold and
  ff_cold (0.9887 to 0.9862, 0.8918 to 0.8897, 1.0965 to 1.0938 V/pC in the gain deck at
  reltol 1e-3), which leaves 4.7% above the lower limit at ss_cold and 5.1% below the upper
  one at ff_cold. The high range's nonlinearity rose from 0.050 to 0.116% at tt and from
  0.060 to 0.121% at ss_cold (the shortened linearity deck with each switch, and CI), still
  well inside its 1%; its cause was not isolated.

Baseline holder
---------------

* Events below threshold open no window, so the holder stayed closed while the soft
  reset drained them slowly. A 100 kHz train of 1.7 pC events left the idle baseline
  3.3 mV low and a following 1 pC event 11.5 mV low. A clamp that is diode-connected only
  while the window is closed now stops such events near 0.6 V, and a longer soft-reset
  device drains them within a microsecond. The shift is now 0.08 mV. A freeze on large
  errors was not used, because it can lock the loop up at power-up.
* The hold capacitor was a 20 pF MIM device over the kit's limit and is a thick-oxide PMOS
  capacitor returned to VDDA.
* With the integrator's output near 0 V the error pair's sense device had its drain above
  its source, so the transconductor's output reversed and the loop locked with the
  correction fully on. This was met at power-up. Matched PMOS followers now lift both
  inputs by about 0.6 V, at a cost of about 2 degrees of loop margin.

Peak detector
-------------

* In hold, the falling input dragged the tracking pair's shared source down by about
  1 V, and its gate capacitance pulled the held node 10 mV low. The positive input now
  switches to the buffer's divided output in hold.
* The rectifier's leak sink went into triode near 0.12 V, which gave 5 mV at the
  baseline. The standing and leak sinks are now wide weak-inversion devices on their own
  4 uA diode.
* A 1 uA rectifier diode put a pole near 10 MHz, and the tracking loop had 35 degrees of
  phase margin. A 4 uA standing bias with shorter devices gives 55 to 62 degrees.
* During reset the rectifier's current flowed into the reset node and offset it by
  25 mV. The rectifier is now off during reset, and the leak sink is disconnected in
  hold.
* The output buffer, a two-stage Miller amplifier with a gain of 2 into the ADC's 2 pF, had
  no stability figure. Its feedback now breaks between the divider and the input pair, and
  ``peak_loop`` gives 70.5 to 75.6 degrees with the output at 0.3, 1.4 and 2.5 V. A Miller
  capacitor drawn a tenth of its value leaves 8 degrees and is kept as a planted fault.

Sequencer and level shifters
----------------------------

* In co-simulation Icarus sees no falling edge on ``rst_n`` when it is low from the
  start, so the flip-flops clocked by ``disc`` and ``trig`` stayed unknown. They are now
  cleared from a clocked flag that falls at the first clock edge of reset.
* ``d_cosim`` delays its outputs by 1 ns by default, which doubled the window's opening
  delay. It is set to 10 ps.
* On a 1 to 10 ns VDDA ramp with VDDD off, the level shifter's output pulsed to about
  1 V because its latch settled late. The latch pull-ups are now asymmetric and a MIM
  ties the complementary node to VDDA, so the pulse stays under 45 mV.
* The first bias core had PMOS devices too weak to reach their operating point. The
  mirror was resized and the resistor chosen for 5 uA a branch.
* The level shifter's hardest case, VDDA 3.6 V with VDDD 1.08 V, was in no corner. It is
  now in ``tb/crossings.toml`` at sf and ss, 0 C. Only the ``startup`` bench was run there
  (``signoff sim tb/crossings.toml startup --corner level_up_high_vdda_low_vddd_sf`` and
  ``_ss``): no level shifter output was wrong and none left its safe state while VDDD
  was off. ``doc/crossings.rst`` is still the record of 2026-12-22 and gains these two
  corners at the next ``make crossings``.

Start-up
--------

* The source-gate and cancel-gate filters settle in about 50 ms and 0.2 s after power-up,
  and the holder slews its 20 pF at 8 mV/us, so no bench showed the channel coming up.
  Attempts at a fast start, each run with a whole-channel bench that ramps VDDA in 10 us,
  then VDDD, and releases ``rst_n`` (level-shifted as a ``ready`` control):

  1. Bypass switches on both gate filters and a 15 times larger holder tail while
     ``ready`` is low, release at 20 us: the source gate settled only by 20 us, a
     discriminator edge before the first clock edge left the co-simulated sequencer busy,
     which froze the holder, and the baseline was 790 mV off.
  2. Clock from VDDD's ramp, release at 30 us: the boosted holder undershot and the
     baseline was 17.6 mV low. A larger tail put the error pair in triode at low inputs.
  3. Eight more source-reference legs on their own node and a coarse pull-down on the
     hold node: the leg node leaked into the filtered gate and the operating point
     failed, and the pull-down dragged the holder into the lock-up state above.
  4. Extra output mirrors in the holder in place of the tail boost: long mirrors loaded
     the transconductor's diodes and left 30 degrees of margin, and mismatched short ones
     left a 21 mV offset. Matched 8/4 um mirrors with NMOS switches on one edge release
     cleanly.
  5. The legs on the reference node itself: switching them and their 80 uA sink kicked
     the bias line of every NMOS sink and fired the discriminator at release. A plain
     bypass from the reference with a slow control edge released cleanly on the
     schematic.
  6. With the drawn buffer, the cancel bypass's release coupled into the comparison node
     and fired the discriminator, the operating points of benches with ``ready`` high
     failed, and a slower release moved the operating point to another state. The
     controls were taken out of the channel.

  7. The controls of attempts 4 and 5 were put back, with the holder's input followers
     of attempt 2, once the channel's rows ran on the buffer's schematics. The start-up
     bench met its row at the four corners, but at tt the baseline lay 7.3 mV from
     ``vbl`` at 46 us, still rising. While ``rst_n`` was low the integrator's output swung
     between 0.17 and 0.59 V with a period of 2 us: the holder's loop with its twenty-fold
     start mirrors crossed over near 520 kHz, beside the soft reset's pole (1 Mohm on
     0.1 or 0.3 pF), with -37 degrees of margin. The release caught the swing at a random
     phase, and the normal loop took the rest at its 2.2 us time constant.
  8. A start-up soft reset beside the soft reset while ``ready`` is low, first eleven
     switch widths on the soft reset's replica bias, lowered the integrator's idle
     transimpedance about twelvefold and raised its pole as much, so the start loop
     crossed over near 120 kHz with 62 degrees at tt. Smaller start mirrors alone were not
     enough: at 2.5 times they still left 26 degrees at tt. ``holder_loop`` now also
     breaks the loop in the start-up state, with a row of the project's own at 45
     degrees. The channel's benches held ``rst_n`` low in their operating point and
     released it at 50 ns, so their first event met the release's kick: the baseline
     read 13 mV high at 1 us.
  9. The channel's benches now start with ``rst_n`` high and pulse it low for 50 ns, and
     the integrator's start control turns over in about half a microsecond, so a short
     reset of the logic leaves it out of the start-up state. With the soft reset's
     replica bias switched onto the start device's gate, the switch that grounded that
     gate turned on while the pass was still on, pulled the 1 pF replica node down and
     left the integrator's output 240 mV high for 1.5 us after the release. The start
     device's gate is now the control itself, at VDDA, on a short narrow device (0.3/6 um,
     about 70 kohm in parallel) that carries about a tenth of the channel charge. The
     start loop crosses over at 94 to 106 kHz with 64.3 degrees at worst (ss_hot),
     against 61.1 degrees for the normal loop (ff_cold). With ``ready`` rising at 40 us,
     the baseline lies within 1.9 mV of ``vbl`` at 46 us at every corner (0.05 mV at
     tt), no ``disc`` edge comes after the release, and the first 1 pC event reads
     -10.2% to +10.4% from 1 pC, the corners' gain spread (``signoff sim`` of
     ``channel_startup`` and ``holder_loop`` at each corner).

  The holder's input followers from attempt 2 are kept.

* A short reset during an event and an early release after power-up both went wrong
  (design review R25, R26): the holder's fast start-up control switched its twenty-fold
  mirrors on while the integrator still held the event, and a release 4 us after VDDD
  came up found the references still settling. The sequencer now holds the analog side in
  its start-up state after ``rst_n`` rises, drives ``ready`` itself, keeps ``busy`` high
  and takes no edge until the loops have settled, and the holder's control is the same
  slow inverter as the integrator's and the input source's. Steps, each run with
  ``channel_early_release`` (release 0.2 us after VDDD is up, then ``rst_n`` low for
  100 ns inside a 2 pC window):

  10. ``ready`` given by the sequencer, active high: the co-simulated outputs read 0 in
      the operating point, so the event decks began in the start-up state, and the slow
      controls were still turning over at the gain deck's first event, which read 0.008
      instead of 0.5 pC. The sequencer now gives ``start_up``, inverted at its driver, so
      an operating point is the settled state and VDDD off still means ``ready`` low.
  11. Hard reset held through the whole count (15 us start-up, 5 us settling), ss_cold:
      the start-up balance left a residual current on the hard reset's 100 kohm, which
      became a 60 mV baseline error on the soft reset's 1 Mohm when the hard reset
      ended, and the 1 pC event after the reset read -26.8%. The hard reset now ends with
      the start-up state, so that the baseline settles in the idle configuration.
  12. With that change, 5 us of settling left the baseline 8.3 mV (ss_cold) and 7.5 mV
      (tt) from ``vbl`` after the reset: the end of the start-up state moved the hold node
      by 16 mV and the normal loop took it back with its 2 us time constant. At ss_cold
      the hold node was also still slewing 15 us after the early release. The start-up
      state now lasts 1,800 cycles and the settling 1,000: at the four corners the
      baseline lies within 1.4 mV before each event and the events read at the corners'
      gain.
  13. Run time: the early-release deck with the full count at 100 MHz took 11 minutes
      of CPU at ss_cold (two counts, 13,000 time points, about 8 a clock period). The
      start-up decks now bind a build with both counts divided by twenty and clock it at
      5 MHz until the start-up ends, so the controls move at the chip's times. The logic
      bench checks the counts in cycles.

  During the start-up state of the early release at ss_cold ``disc`` rose at 12.8 and
  19.0 us while the input source's gate settled. No edge is taken then, and none comes
  after the start-up state.

Noise
-----

* The first estimate of the noise charge was 53.7 fC. The 10 uA bias chain's flicker and
  thermal noise reached the 200 uA input source and the mirrors at twenty times its
  current, and the bias generator's core reached every block. The input source is now a
  degenerated 240/4 um device on its own reference, with its gate filtered by a pair of
  replica-biased pass devices and 30 pF; the coarse cancel's gate filter is about
  1 Gohm with 20 pF; the generator, the holder's transconductor and the integrator's
  mirror use long devices; and the 10:1 copy is nine units in three series strings,
  which cuts its flicker about threefold.
* A single replica-biased subthreshold device as a gate filter saturates at picoamps in
  one direction, so the operating point failed and fell back to a transient one with the
  source at 18 uA. A PMOS and an NMOS pass device, each on its own replica, now conduct
  whichever way the gate strays.
* Shrinking the discriminator's copies shifted the 1:1 idle current, so at ss_hot the
  40 uA delay reached 4.25 ns and a 1 pC event at 20 uA was missed. The copies were kept.
* Degenerating the regulation tail's gate cost about 6 degrees of loop margin, and 2 kohm
  of load degeneration starved the loads at vref 2.2 V and 3.0 V (14.3 mV of input
  error). The tail stays on the bare diode gate and the loads have 1 kohm.
* Attempts at the limit, as estimated with the measurement then in use (the grid fault
  below made it read high): 53.7 fC at first, then 14.0, 12.7, 12.7, 12.8, 12.6, 12.3
  (with too little loop margin, undone), 12.6 and 12.6 fC. The 10:1 copy and its diodes
  were then about 10.5 fC of the window part, and a longer copy put the 40 uA delay at
  ss_hot over 4 ns.

Benches and measurements
------------------------

* The noise measurement integrated the window weight on a linear grid that began at the
  sweep's first point, so the 1 kHz density stood for the whole first 125 kHz step and a
  flicker floor read several times high. The grid now includes every swept point. Its
  tests had compared charges of femtocoulombs with pytest's default absolute tolerance
  of 1e-12, so they could not fail; they now compare with a relative tolerance alone, and
  a flicker case fails on the old grid.
* With the holder loop open at every frequency in the noise run, slow noise that the
  holder tracks in idle was counted in full. The transimpedances are now taken with the
  loop open above DC, as the freeze leaves it in a window, and the noise with the loop
  closed, as in idle. The estimate is 8.7 fC at typical.

* The first noise bench froze the holder at DC, so the idle imbalance of the 10:1 copy
  flowed through the integrator's idle clamp, whose 17 kohm then set the feedback
  impedance. The holder loop is now closed at DC through a large inductor and open at
  every analysis frequency, which is the state that the freeze leaves in a window.
* The first channel bench divided each held voltage by the gain in V/pC and compared the
  result, a number of picocoulombs, with 1e-12, so every charge check failed. The checks
  now compare with the charge in picocoulombs.
* In ngspice's control language ``a < b and c > d`` binds as ``a < (b and c) > d``, so a
  condition written that way was silently false. Every compound condition in the benches
  is now parenthesised.
* ngspice numbers its noise plots after every analysis that made one, so a bench that
  named ``noise1`` found no plot. The noise bench now steps back from the integrated plot
  with ``setplot previous`` and reaches the AC plots through the names saved from
  ``$curplot``.
* In Icarus 13, ``$isunknown`` returned 1 for known vectors and overlapping
  ``fork``/``join_none`` blocks in automatic tasks lost pulses, so the sequencer bench
  counts unknown bits with ``$countbits`` and drives pulses with intra-assignment
  nonblocking delays.
* Block benches held the buffer's outputs with ideal sources, and the loop benches sank a
  20 uA idle current in place of the buffer's 10:1 copy. They now load the buffer with the
  real integrator, holder and discriminator through 0 V ammeters, and the loop benches
  take the real buffer's 10:1 copy, all on the buffer's schematics. Against the held
  benches, run from the same tree with ``signoff sim`` at each corner: the bandwidth rose
  3.1% at tt (201.39 against 195.25 MHz at ``vref`` 1.8 V) and 3.0% at the worst case
  (124.75 against 121.14 MHz, ss_hot, 2.2 V); the input resistance did not move (54.18
  ohm, ss_hot, 2.2 V); the 10:1 ratio error moved from -0.210 to -0.226% at tt and from
  0.651 to 0.634% at ss_hot; the buffer loop's margin fell 0.2 degrees (60.87 against
  61.07 at tt, 63.95 against 64.13 at ss_hot). The integrator loop's margins fell 0.9 and
  0.5 degrees at tt (72.57 and 64.24 against 73.48 and 64.72) and about 1 degree at
  ff_cold (71.22 and 62.07 against 72.3 and 62.6 in the last CI run); the holder's did not
  move at tt (67.46) and fell 2.8 degrees at ss_cold (61.74 against 64.5 in the last CI
  run).
* With the real copy in ``integrator_loop``, the open window's operating point, which has
  no dc path but 100 Mohm and the holder's loop, failed at three corners in CI and, with
  other dc paths (10 Mohm, 1 Mohm, the hold node held), failed or settled with the
  integrator railed and the buffer off. Stepping the window up from the closed state
  jumped to such a state at half the supply. The open window now starts from the closed
  window's solution without a reset, with the hold node held at its closed-window level
  and a 1 MH inductor from the output to the summing node, open four decades below the
  crossover; all sixteen operating points settle at the baseline. The bench now fails the
  row when an operating point leaves the integrator's output more than 50 mV from its
  baseline, which caught one such state at ss_cold that still gave a margin. At the crossing corner
  ss, 0 C, 3.0 V the open window's operating point still left the integrator railed and
  the buffer's copy off, in both ranges, and after the hard-reset switch was lengthened
  the low range did so at ss_cold in CI too: ngspice's Newton iterations stopped at their
  limit of 100, gmin and source stepping then failed, and the transient fallback settled
  railed. With a limit of 1,000 (``itl1``) the open window settles at the baseline at
  every corner and at that crossing corner (72.6 and 64.2 degrees there, ``signoff sim
  tb/crossings.toml integrator_loop --corner ss_cold_typical_passives``). A shunt of
  1e14 ohm at every node also converged, but moved the held hold node from 1.22 to 2.95 V.
* With the real integrator and discriminator as loads, ``buffer_ac`` and ``buffer_loop``
  on the sign-off's finger-by-finger extraction failed their operating points at tt,
  ss_hot and ss_cold, settling with the buffer's capacitor gap at 0.12 to 0.16 V instead
  of about 0.95 V. On the project's own extraction they converge at every corner (126.7 MHz
  and 56.2 degrees at worst). The sweeps of ``buffer_ac`` hold the summing and comparison
  nodes through 10 and 1 ohm, switched in only for the sweeps, since the integrator and
  discriminator cannot take the 10:1 and 1:1 copies of a 400 uA input at DC.
* ``tb/buffer_alone.spice``, the bench of the drawn buffer's own configuration, still holds
  the outputs with sources and takes an ideal 10 uA bias. A configuration of kind analog
  judges a drawn block alone and fails a row whose bench holds a cell with no layout: with
  the real bias generator, integrator, holder and discriminator as loads the row failed
  with "has no layout yet; met on the schematic". The same drawn core with its real
  loads is judged by ``buffer_ac`` in the channel's configuration, where it gives
  126.7 MHz at ss_hot against 122.8 MHz alone, so the held outputs are the harder case.
* The buffer benches ran at ``vref`` 1.8 V only. They now take each figure as the worst of
  1.6, 1.8 and 2.2 V.
* A whole-channel run costs about 23 CPU s per simulated us with the sequencer and its
  100 MHz clock, of which the clock's breakpoints are about half in idle. A smooth clock
  without breakpoints halved an idle run but moved the gain by 6%, so the pulse clock is
  kept, and the gain deck was shortened from 4.5 to 2.95 us instead (1.0172 against
  1.0169 V/pC at tt).
* The whole CI took 139.2 CPU minutes on commit 12b2c78 and 150.2 on commit 610d7d7, with
  the same circuits and benches, against a limit of 150: the fast start's bench, the
  over-range event and the real loads added about 35 minutes to the 102 before them, and
  the same run varies by about 10 minutes. Three decks were shortened, each checked
  against its own figures in runs by hand at one thread (accepted time points and
  figures as ngspice printed them):

  - ``gain``: steps of at most 5 ns, clock edges of 0.5 ns (in ``tb/channel_setup.spice``,
    so in every whole-channel deck but the start-up's, which has its own clock and took the
    same edges), no clear after the last read, and a relative tolerance of 1e-3: 12,648 points at tt fell to 8,297, and against 1e-4
    on the same deck the gains moved by at most 0.06% at tt, ss_cold and ff_cold. The
    charges moved 5 ns later (see below).
  - ``linearity``: charges 0.7 us apart from 0.2 us (0.8 us across the range change) and
    8.29 instead of 10.2 us: 37,988 points at tt fell to 32,876, and the nonlinearity
    moved by at most 0.017 points at tt and ff_cold, with the 0.6 um hard-reset switch.
  - ``channel_startup``: the clock from 0.1 us instead of 1 us before the release, and
    steps of up to 100 ns before it: 25,931 points at tt fell to 16,710 with the same
    figures.

  Charges 0.7 us apart in the gain deck's range change moved the low range's first held
  peak by 5 mV, since the range is latched only 70 ns before it, so that gap stays at
  1 us. The next clean CI runs took 128.0 (commit 5a22e06) and 109.3 CPU minutes (commit
  b37dacb, comments apart the same); by the times of their run folders the gain deck's
  runs took 54 and 44 minutes against 76 before.
* With the buffer's drawn cells, ``signoff run signoff/frontend.toml`` alone took 223 CPU
  minutes (commit 6809c16, outside CI), against 109.3 for the whole of the last clean CI
  run on the schematics (commit b37dacb). By runs by hand of the gain deck at tt
  the drawn cells cost only 11% more than the schematics (85 against 76 s with two runs
  at once), and the same gain run took 85 to 120 s on this machine at different times of
  the day, with one to eight runs at once, so most of the rise is the machine's speed.
  Two more decks were shortened, each checked against its own figures at tt by hand:

  - ``channel`` and ``linearity``: a relative tolerance of 1e-3 and steps of at most
    5 ns took 484 to 360 s and 467 to 328 s. The held peaks moved by at most 1.4 mV and
    the nonlinearity from 0.110 to 0.118% and from 0.279 to 0.291%.
  - ``channel_startup``: a relative tolerance of 1e-3 took 178 to 138 s at tt, and the
    first event moved from -0.70 to -0.75%, but in CI the run at ff_cold stopped with
    "timestep too small" at 14.5 us, during the supply ramps, so the deck keeps the
    project's 1e-4.

  ngspice lowers its truncation tolerance ``trtol`` from 7 to 1 for any circuit with
  XSPICE devices. Keeping 7 (``set xtrtol=7``) took 30% off the channel and linearity
  decks too, but the co-simulated sequencer then reported time reversals in the gain
  deck and in the channel deck at a relative tolerance of 1e-3, which the sign-off counts
  as failed runs, so it is not used. A smooth clock without breakpoints took 44% off the
  gain deck but moved its gain 0.3%, because the bridge saw each clock edge only at the
  next time point, and the same clock with 20 fF on the pin to resolve its edges took
  twice as long as the pulse.

  The next clean CI run (commit 9a7d543) took 216.6 CPU minutes and 1865 s on eight
  cores, still over the limit of 150. By the times of its run folders the gain deck took
  93 minutes, the channel deck 29 (33 before) and the linearity deck 26 (34 before). Each
  whole-channel run spends most of its points on the clock's pulse source, whose four
  breakpoints a period each restart the step at a tenth of an edge, so that is where the
  next cut must come from.
* The clock's pulse source cut the time step to a tenth of its 0.5 ns edges at each of its
  four corners, and the step then grew back by doubling. Measured by
  hand on the gain deck at tt (one thread a run, runs paired at the same time, since the
  same run took 85 s alone, 95 s with two at once and 104 to 140 s with eight at once):

  - Without charges the run took 63 s against 105 s with them, and with the clock held
    still too, 21 s: the clock's points cost about 3.4 Newton iterations each and were
    two fifths of a whole-channel run.
  - An XSPICE ``square`` source sets temporary breakpoints, which keep the step. With
    0.1 ns edges the run took 5,497 points and 21,728 transient iterations against 8,198
    and about 25,500, and 109 against 124 s. Its slow fall (9.6 ns, the logic uses rising
    edges only) lets the step grow between rising edges: 4,493 points, 19,151 iterations,
    84 against 93 s for the symmetric square.
  - Gains at tt, high and low range: pulse 0.98622 and 0.32603 V/pC, symmetric square
    0.98575 and 0.32601, slow fall 0.98622 and 0.32621.
  - Longer rising edges save more points but not accuracy: square edges of 0.5 and 1 ns
    moved the high range's gain by -0.28% and -0.7% at the decks' tolerance of 1e-3,
    while at 1e-4 the 1 ns edges agreed with 0.1 ns edges within 0.03% (0.98579 against
    0.98610 V/pC). Steps forced through a long edge during an event run at first order,
    which the looser tolerance lets through, so the edge stays at 0.1 ns.

  The same clock drives ``channel_startup``. The ``discriminator`` deck's transients took
  steps of at most 20 ps over their idle stretch; 50 ps moved the delays by at most 3 ps
  at tt and 4 ps at ss_hot and took the run at tt from 222 to 115 s.

  The next clean CI run (commit 4cfdd5f, eight simulations at a time) took 167.7 CPU
  minutes and 1487 s: the gain deck 76 minutes by its run folders, against 94, the
  channel deck 18.5 against 30 and the linearity deck 18 against 27. Its gain runs took
  114 s on average, while one alone took 69 s, so the cores' contention was the next
  cost. The same gain run at tt, measured together later that day: 64 s alone, 66 to
  69 s with three at once, 75 to 87 s with four and 81 to 88 s with six. ``make check``
  now runs the sign-off with at most three simulations at a time: with four (commit
  e98490e) CI took 146.8 CPU minutes and 2310 s, with three (commit 249755a) 134.4 CPU
  minutes and 2808 s, the gain deck 55 minutes of it, and with three again, two hours
  later on the same benches (commit a0980c4), 116.3 CPU minutes and 2441 s.
* Other cuts tried by hand on the gain deck at tt and not used:

  - A triangle clock (5 ns ramps, no flat) took 1,690 points, but with steps of up to
    5 ns the bridge missed or misplaced edges: gains of 1.496 and 0.008 V/pC and a failed
    ``disc`` check.
  - Looser ``vntol`` (1e-5) and ``abstol`` (1e-10) left the iterations of a run without
    charges where they were (4,455 to 4,494).
  - ``method=trap`` took 16,928 transient iterations against 19,155 but only 67 against
    69 s; the integration method stays as the project's.
  - The operating point takes about 2,200 iterations of gmin stepping, a tenth of a run.
    A ``.nodeset`` of every node from the tt operating point brought it to 20 with the
    same gains (60 against 67 s, paired), while the nodes of any one block alone did not
    avoid the stepping. Its node names include those that Magic generates in the drawn
    cells, so it would have to be written anew from each extraction; it is not used.
  - Events 0.3 us closer together in the low range (the deck 2.6 instead of 2.9 us long)
    took 68 s, but the low range's gain fell 0.34% (0.32605 to 0.32495 V/pC), because its
    first event then came 0.6 us after the range was latched, before the baseline had
    settled from the switch.
* Idle clocked time costs 8 to 10 time points a clock period whatever the clock's shape
  (edges of 0.1, 1 and 2.5 ns, a square or a digital oscillator into a bridge, with or
  without the co-simulated logic): after each corner of the waveform the time step
  restarts small and may only double from one point to the next. The bridge into the
  logic adds about 1.6 Newton iterations a point (the gain deck without its events, 2.2 us
  at tt, by hand). A count of thousands of cycles is
  therefore simulated at a divided clock (Start-up, step 13).
* The clean CI run of commit bbe5e80 took 169.9 CPU minutes and 3865 s, over the 150
  allowed. Summed from its run folders: gain 65 minutes, linearity 17, channel 16,
  early release 13, start-up 7, discriminator offset 7, pile-up 5.5, threshold 5; the
  channel's faults took 559 s of wall time. The run before these decks took 116.3 to
  134.4 minutes. The clean CI run of commit b25b1d8, the same circuits and benches with
  comments and documents apart, took 104.6 CPU minutes and 2491 s, each deck 0.54 to
  0.86 of its time in the run of bbe5e80 (gain 37 minutes). No deck was cut. The next
  clean run, commit a5772b4 with the same decks, took 110.5 CPU minutes and 2605 s.
* The clean runs of commits b25b1d8 and a5772b4, with the same circuits and decks, gave
  figures that differ in the fourth or fifth digit: gains by up to 1.4e-4 V/pC (high
  range), nonlinearity by up to 0.0007 points, the 4 uA delay by 0.1 ps at tt. The
  README's rounded figures are the same in both, except the pedestal's upper end (16.3
  against 16.2 mV).
* The gain deck's charges started 3 ns before a rising clock edge, so their ``disc`` edges
  fell on the synchroniser's sampling edge, and a shift of a fraction of a nanosecond
  lengthened one window by a cycle: clock edges of 0.5 instead of 0.2 ns moved the high
  range's gain by 0.3% at ff_cold (1.0977 to 1.0946 V/pC). Each charge now starts 2 ns
  after a rising edge, and its ``disc`` edge falls between two rising edges.
* In ngspice's control language ``let x = a > b`` redirects output to a file named ``b``.
  Comparisons in ``let`` use ``gt``.
