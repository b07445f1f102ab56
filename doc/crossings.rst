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
     - 0.98921
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.32593
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 187.35
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 63.026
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
     - 73.414
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 64.664
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 65.393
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
     - 74.975
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.749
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
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 73.285
     - deg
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
     - 1.1268
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.36699
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 123.98
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 61.87
     - deg
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 4 uA (transistors)
     - at most 4
     - 2.7813
     - ns
     - met on the schematic
   * - Discriminator delay from pulse start, 4 pC, threshold 40 uA (transistors)
     - at most 4
     - 3.7303
     - ns
     - met on the schematic
   * - Discriminator delay, threshold 4 uA, stretch goal (transistors)
     - at most 2.5
     - 2.7813
     - ns
     - missed on the schematic (stretch)
   * - Discriminator delay, threshold 40 uA, stretch goal (transistors)
     - at most 2.5
     - 3.7303
     - ns
     - missed on the schematic (stretch)
   * - Integrator loop phase margin, 0.1 pF feedback (transistors)
     - at least 45
     - 73.143
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 63.196
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 74.189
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
     - 72.325
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.11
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
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 70.815
     - deg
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
     - 0.99298
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.32618
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 197.07
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 60.208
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
     - 73.71
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 64.879
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 67.7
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
     - 74.516
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.966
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
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 73.036
     - deg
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
     - 0.98701
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.32472
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 182.1
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 62.182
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
     - 73.444
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 64.82
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 67.211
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
     - 73.816
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.715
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
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 73.552
     - deg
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
     - 1.1405
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.37044
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 112.58
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 63.702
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
     - 73.445
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 63.461
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 74.373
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
     - 73.428
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 82.028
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
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 71.447
     - deg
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
     - 0.8859
     - V/pC
     - met on the schematic
   * - Charge gain at the held peak, low range (transistors, buffer extracted)
     - at least 0.2805, at most 0.3795
     - 0.29219
     - V/pC
     - met on the schematic
   * - Buffer current bandwidth with 30 pF at its input (extracted)
     - at least 100
     - 185.47
     - MHz
     - met on the schematic
   * - Buffer feedback-loop phase margin (extracted)
     - at least 50
     - 59.413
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
     - 74.097
     - deg
     - met on the schematic
   * - Integrator loop phase margin, 0.3 pF feedback (transistors)
     - at least 45
     - 66.335
     - deg
     - met on the schematic
   * - Baseline-holder loop phase margin (transistors)
     - at least 45
     - 63.599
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
     - 75.138
     - deg
     - met on the schematic
   * - Input buffer mirror drain-regulation loop phase margin (transistors)
     - at least 45
     - 83.528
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
   * - Peak-detector output buffer loop phase margin, output at 0.3, 1.4 and 2.5 V (transistors)
     - at least 45
     - 75.02
     - deg
     - met on the schematic
