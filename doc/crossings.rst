Crossings
=========

Each block's shortest bench was run once at the corners that the sign-off set does not
cross, outside CI, by ``make crossings`` on 2026-12-22. Every row is judged at its
specification limit, and a miss stays in the table as it was printed.

The corners are defined in ``tb/crossings.toml``. This file is written by
``tb/crossings.py`` from the tables that ``signoff sim`` left for each corner.

ss_cold_typical_passives
------------------------

``signoff sim tb/crossings.toml startup buffer_ac buffer_loop integrator_loop holder_loop peak_loop discriminator gain --corner ss_cold_typical_passives --samples 0 -j 1 --out build/crossings/ss_cold_typical_passives`` (exit 0)

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 6 28

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - Charge gain at the held peak, high range (transistors, buffer extracted)
     - at least 0.85, at most 1.15
     - 0.98576
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.32646
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 190.33
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 62.847
     - deg
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 4 uA (transistors)
     - at most 4
     - 2.7777
     - ns
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 40 uA (transistors)
     - at most 4
     - 3.5976
     - ns
     - met on the schematic
   * - Discriminator delay, threshold 4 uA, stretch goal (transistors)
     - at most 2.5
     - 2.7777
     - ns
     - missed on the schematic (stretch)
   * - Discriminator delay, threshold 40 uA, stretch goal (transistors)
     - at most 2.5
     - 3.5976
     - ns
     - missed on the schematic (stretch)
   * - Integrator loop phase margin, 0.1 pF feedback (transistors)
     - at least 45
     - 72.585
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 64.227
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 61.743
     - deg
     - met on the schematic
   * - Peak-detector tracking loop phase margin (transistors)
     - at least 45
     - 59.775
     - deg
     - met on the schematic
   * - Master bias current after fast and slow supply ramps; 10 uA nominal (transistors)
     - at least 5
     - 8.5994
     - uA
     - met on the schematic
   * - Input buffer replica-servo loop phase margin (transistors)
     - at least 45
     - 74.97
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.961
     - deg
     - met on the schematic
   * - Discriminator clamp loop phase margin (transistors)
     - at least 45
     - 55.614
     - deg
     - met on the schematic
   * - Discriminator idle-null loop phase margin (transistors)
     - at least 45
     - 88.794
     - deg
     - met on the schematic
   * - Discriminator edges in idle at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - One 60 fC microcell fires no edge at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - A 1 pC event fires at 20 uA (transistors)
     - at least 1
     - 1
     - 
     - met on the schematic
   * - Level shifter outputs not low while VDDD is off (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Level shifter outputs not following their inputs once VDDD is up (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Baseline-holder loop phase margin while rst_n holds the start-up state, both ranges (transistors)
     - at least 45
     - 65.468
     - deg
     - met on the schematic
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 73.285
     - deg
     - met on the schematic
   * - At 4 uA, disc edges other than one within 20 ns of each charge, and pileup flags, over the gain deck's four events (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic

ff_hot_low_supply
-----------------

``signoff sim tb/crossings.toml startup buffer_ac buffer_loop integrator_loop holder_loop peak_loop discriminator gain --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply`` (exit 0)

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 6 28

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - Charge gain at the held peak, high range (transistors, buffer extracted)
     - at least 0.85, at most 1.15
     - 1.1221
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.36714
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 125.91
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 61.673
     - deg
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 4 uA (transistors)
     - at most 4
     - 2.7813
     - ns
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 40 uA (transistors)
     - at most 4
     - 3.7302
     - ns
     - met on the schematic
   * - Discriminator delay, threshold 4 uA, stretch goal (transistors)
     - at most 2.5
     - 2.7813
     - ns
     - missed on the schematic (stretch)
   * - Discriminator delay, threshold 40 uA, stretch goal (transistors)
     - at most 2.5
     - 3.7302
     - ns
     - missed on the schematic (stretch)
   * - Integrator loop phase margin, 0.1 pF feedback (transistors)
     - at least 45
     - 74.452
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 63.652
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 66.303
     - deg
     - met on the schematic
   * - Peak-detector tracking loop phase margin (transistors)
     - at least 45
     - 55.367
     - deg
     - met on the schematic
   * - Master bias current after fast and slow supply ramps; 10 uA nominal (transistors)
     - at least 5
     - 11.46
     - uA
     - met on the schematic
   * - Input buffer replica-servo loop phase margin (transistors)
     - at least 45
     - 72.317
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.686
     - deg
     - met on the schematic
   * - Discriminator clamp loop phase margin (transistors)
     - at least 45
     - 54.206
     - deg
     - met on the schematic
   * - Discriminator idle-null loop phase margin (transistors)
     - at least 45
     - 88.199
     - deg
     - met on the schematic
   * - Discriminator edges in idle at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - One 60 fC microcell fires no edge at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - A 1 pC event fires at 20 uA (transistors)
     - at least 1
     - 1
     - 
     - met on the schematic
   * - Level shifter outputs not low while VDDD is off (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Level shifter outputs not following their inputs once VDDD is up (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Baseline-holder loop phase margin while rst_n holds the start-up state, both ranges (transistors)
     - at least 45
     - 62.947
     - deg
     - met on the schematic
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 70.815
     - deg
     - met on the schematic
   * - At 4 uA, disc edges other than one within 20 ns of each charge, and pileup flags, over the gain deck's four events (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic

sf
--

``signoff sim tb/crossings.toml startup buffer_ac buffer_loop integrator_loop holder_loop peak_loop discriminator gain --corner sf --samples 0 -j 1 --out build/crossings/sf`` (exit 0)

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 6 28

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - Charge gain at the held peak, high range (transistors, buffer extracted)
     - at least 0.85, at most 1.15
     - 0.98974
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.32681
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 202.81
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 60.015
     - deg
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 4 uA (transistors)
     - at most 4
     - 2.6817
     - ns
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 40 uA (transistors)
     - at most 4
     - 3.5198
     - ns
     - met on the schematic
   * - Discriminator delay, threshold 4 uA, stretch goal (transistors)
     - at most 2.5
     - 2.6817
     - ns
     - missed on the schematic (stretch)
   * - Discriminator delay, threshold 40 uA, stretch goal (transistors)
     - at most 2.5
     - 3.5198
     - ns
     - missed on the schematic (stretch)
   * - Integrator loop phase margin, 0.1 pF feedback (transistors)
     - at least 45
     - 73.178
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 64.561
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 63.632
     - deg
     - met on the schematic
   * - Peak-detector tracking loop phase margin (transistors)
     - at least 45
     - 58.565
     - deg
     - met on the schematic
   * - Master bias current after fast and slow supply ramps; 10 uA nominal (transistors)
     - at least 5
     - 9.5821
     - uA
     - met on the schematic
   * - Input buffer replica-servo loop phase margin (transistors)
     - at least 45
     - 74.51
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 83.238
     - deg
     - met on the schematic
   * - Discriminator clamp loop phase margin (transistors)
     - at least 45
     - 52.443
     - deg
     - met on the schematic
   * - Discriminator idle-null loop phase margin (transistors)
     - at least 45
     - 88.715
     - deg
     - met on the schematic
   * - Discriminator edges in idle at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - One 60 fC microcell fires no edge at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - A 1 pC event fires at 20 uA (transistors)
     - at least 1
     - 1
     - 
     - met on the schematic
   * - Level shifter outputs not low while VDDD is off (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Level shifter outputs not following their inputs once VDDD is up (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Baseline-holder loop phase margin while rst_n holds the start-up state, both ranges (transistors)
     - at least 45
     - 67.071
     - deg
     - met on the schematic
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 73.036
     - deg
     - met on the schematic
   * - At 4 uA, disc edges other than one within 20 ns of each charge, and pileup flags, over the gain deck's four events (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic

fs
--

``signoff sim tb/crossings.toml startup buffer_ac buffer_loop integrator_loop holder_loop peak_loop discriminator gain --corner fs --samples 0 -j 1 --out build/crossings/fs`` (exit 0)

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 6 28

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - Charge gain at the held peak, high range (transistors, buffer extracted)
     - at least 0.85, at most 1.15
     - 0.98362
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.32533
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 188.59
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 61.992
     - deg
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 4 uA (transistors)
     - at most 4
     - 2.7843
     - ns
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 40 uA (transistors)
     - at most 4
     - 3.6765
     - ns
     - met on the schematic
   * - Discriminator delay, threshold 4 uA, stretch goal (transistors)
     - at most 2.5
     - 2.7843
     - ns
     - missed on the schematic (stretch)
   * - Discriminator delay, threshold 40 uA, stretch goal (transistors)
     - at most 2.5
     - 3.6765
     - ns
     - missed on the schematic (stretch)
   * - Integrator loop phase margin, 0.1 pF feedback (transistors)
     - at least 45
     - 72.834
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 64.478
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 63.383
     - deg
     - met on the schematic
   * - Peak-detector tracking loop phase margin (transistors)
     - at least 45
     - 59.274
     - deg
     - met on the schematic
   * - Master bias current after fast and slow supply ramps; 10 uA nominal (transistors)
     - at least 5
     - 9.2178
     - uA
     - met on the schematic
   * - Input buffer replica-servo loop phase margin (transistors)
     - at least 45
     - 73.809
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.96
     - deg
     - met on the schematic
   * - Discriminator clamp loop phase margin (transistors)
     - at least 45
     - 51.631
     - deg
     - met on the schematic
   * - Discriminator idle-null loop phase margin (transistors)
     - at least 45
     - 88.65
     - deg
     - met on the schematic
   * - Discriminator edges in idle at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - One 60 fC microcell fires no edge at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - A 1 pC event fires at 20 uA (transistors)
     - at least 1
     - 1
     - 
     - met on the schematic
   * - Level shifter outputs not low while VDDD is off (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Level shifter outputs not following their inputs once VDDD is up (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Baseline-holder loop phase margin while rst_n holds the start-up state, both ranges (transistors)
     - at least 45
     - 68.678
     - deg
     - met on the schematic
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 73.552
     - deg
     - met on the schematic
   * - At 4 uA, disc edges other than one within 20 ns of each charge, and pileup flags, over the gain deck's four events (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic

ss_bcs_passives
---------------

``signoff sim tb/crossings.toml startup buffer_ac buffer_loop integrator_loop holder_loop peak_loop discriminator gain --corner ss_bcs_passives --samples 0 -j 1 --out build/crossings/ss_bcs_passives`` (exit 0)

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 6 28

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - Charge gain at the held peak, high range (transistors, buffer extracted)
     - at least 0.85, at most 1.15
     - 1.1348
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.37037
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 112.45
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 63.52
     - deg
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 4 uA (transistors)
     - at most 4
     - 2.927
     - ns
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 40 uA (transistors)
     - at most 4
     - 3.1012
     - ns
     - met on the schematic
   * - Discriminator delay, threshold 4 uA, stretch goal (transistors)
     - at most 2.5
     - 2.927
     - ns
     - missed on the schematic (stretch)
   * - Discriminator delay, threshold 40 uA, stretch goal (transistors)
     - at most 2.5
     - 3.1012
     - ns
     - missed on the schematic (stretch)
   * - Integrator loop phase margin, 0.1 pF feedback (transistors)
     - at least 45
     - 75.412
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 64.162
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 65.558
     - deg
     - met on the schematic
   * - Peak-detector tracking loop phase margin (transistors)
     - at least 45
     - 56.417
     - deg
     - met on the schematic
   * - Master bias current after fast and slow supply ramps; 10 uA nominal (transistors)
     - at least 5
     - 11.512
     - uA
     - met on the schematic
   * - Input buffer replica-servo loop phase margin (transistors)
     - at least 45
     - 73.421
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.706
     - deg
     - met on the schematic
   * - Discriminator clamp loop phase margin (transistors)
     - at least 45
     - 53.828
     - deg
     - met on the schematic
   * - Discriminator idle-null loop phase margin (transistors)
     - at least 45
     - 88.319
     - deg
     - met on the schematic
   * - Discriminator edges in idle at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - One 60 fC microcell fires no edge at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - A 1 pC event fires at 20 uA (transistors)
     - at least 1
     - 1
     - 
     - met on the schematic
   * - Level shifter outputs not low while VDDD is off (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Level shifter outputs not following their inputs once VDDD is up (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Baseline-holder loop phase margin while rst_n holds the start-up state, both ranges (transistors)
     - at least 45
     - 58.222
     - deg
     - met on the schematic
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 71.447
     - deg
     - met on the schematic
   * - At 4 uA, disc edges other than one within 20 ns of each charge, and pileup flags, over the gain deck's four events (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic

ff_wcs_passives
---------------

``signoff sim tb/crossings.toml startup buffer_ac buffer_loop integrator_loop holder_loop peak_loop discriminator gain --corner ff_wcs_passives --samples 0 -j 1 --out build/crossings/ff_wcs_passives`` (exit 0)

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 6 28

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - Charge gain at the held peak, high range (transistors, buffer extracted)
     - at least 0.85, at most 1.15
     - 0.88341
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.29314
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 190.59
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 59.227
     - deg
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 4 uA (transistors)
     - at most 4
     - 2.8294
     - ns
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 40 uA (transistors)
     - at most 4
     - 3.7491
     - ns
     - met on the schematic
   * - Discriminator delay, threshold 4 uA, stretch goal (transistors)
     - at most 2.5
     - 2.8294
     - ns
     - missed on the schematic (stretch)
   * - Discriminator delay, threshold 40 uA, stretch goal (transistors)
     - at most 2.5
     - 3.7491
     - ns
     - missed on the schematic (stretch)
   * - Integrator loop phase margin, 0.1 pF feedback (transistors)
     - at least 45
     - 73.052
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 65.815
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 60.753
     - deg
     - met on the schematic
   * - Peak-detector tracking loop phase margin (transistors)
     - at least 45
     - 60.676
     - deg
     - met on the schematic
   * - Master bias current after fast and slow supply ramps; 10 uA nominal (transistors)
     - at least 5
     - 8.025
     - uA
     - met on the schematic
   * - Input buffer replica-servo loop phase margin (transistors)
     - at least 45
     - 75.133
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 83.698
     - deg
     - met on the schematic
   * - Discriminator clamp loop phase margin (transistors)
     - at least 45
     - 49.822
     - deg
     - met on the schematic
   * - Discriminator idle-null loop phase margin (transistors)
     - at least 45
     - 88.889
     - deg
     - met on the schematic
   * - Discriminator edges in idle at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - One 60 fC microcell fires no edge at 4 uA (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - A 1 pC event fires at 20 uA (transistors)
     - at least 1
     - 1
     - 
     - met on the schematic
   * - Level shifter outputs not low while VDDD is off (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Level shifter outputs not following their inputs once VDDD is up (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
   * - Baseline-holder loop phase margin while rst_n holds the start-up state, both ranges (transistors)
     - at least 45
     - 73.74
     - deg
     - met on the schematic
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 75.02
     - deg
     - met on the schematic
   * - At 4 uA, disc edges other than one within 20 ns of each charge, and pileup flags, over the gain deck's four events (transistors)
     - at most 0
     - 0
     - 
     - met on the schematic
