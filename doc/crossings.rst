Crossings
=========

.. This page is written by crossings/run.py (make crossings). Edit the script, not the page.

Each block's shortest bench was run once at the crossings of process, supply, temperature and
passives that the specification's ranges allow, beyond the three corners of the sign-off. The
benches simulate the extracted core and the schematics of the other blocks. signoff sim words
every status as on the schematic, the extracted core's rows too. A run that failed or a row that
was missed is listed as it came out. The runs were made at commit 1926310.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - ss_cold_high_vdd
     - ss, -20 C, 1.98 V, resistors and MIM high
   * - ss_cold_high_vdd_low_rc
     - ss, -20 C, 1.98 V, resistors and MIM low
   * - ff_hot_low_vdd
     - ff, 85 C, 1.62 V, resistors and MIM low
   * - ff_hot_low_vdd_high_rc
     - ff, 85 C, 1.62 V, resistors and MIM high

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Row
     - Limit
     - Figure
     - Status
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd
     - Highest rst_n over rail while the rail rises from 0.6 to 1.50 V: 10 us and 1 ms ramps, late vref, recovery from a brown-out to 0.6 V
     - at most 0.3
     - 0.00031871
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd
     - Rail at reset release, not below the lowest rising trip, 10 us and 1 ms ramps
     - at least 1.5
     - 1.5315 V
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd
     - Rail at reset release less the rail at the comparator's rising crossing on the same ramp
     - at least 0
     - 0 mV
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd
     - Reset release after the bias current settles within 10 %, 10 us and 1 ms ramps
     - at least 0
     - 4.8719 us
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd
     - Rail at reset release with vref held at 0.45 V through the power-up ramp
     - at least 1.5
     - 1.98 V
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd_low_rc
     - Highest rst_n over rail while the rail rises from 0.6 to 1.50 V: 10 us and 1 ms ramps, late vref, recovery from a brown-out to 0.6 V
     - at most 0.3
     - 0.00031854
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd_low_rc
     - Rail at reset release, not below the lowest rising trip, 10 us and 1 ms ramps
     - at least 1.5
     - 1.5297 V
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd_low_rc
     - Rail at reset release less the rail at the comparator's rising crossing on the same ramp
     - at least 0
     - 0 mV
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd_low_rc
     - Reset release after the bias current settles within 10 %, 10 us and 1 ms ramps
     - at least 0
     - 2.8265 us
     - met on the schematic
   * - lgw_bias
     - powerup
     - ss_cold_high_vdd_low_rc
     - Rail at reset release with vref held at 0.45 V through the power-up ramp
     - at least 1.5
     - 1.98 V
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd
     - Highest rst_n over rail while the rail rises from 0.6 to 1.50 V: 10 us and 1 ms ramps, late vref, recovery from a brown-out to 0.6 V
     - at most 0.3
     - 4.8195e-05
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd
     - Rail at reset release, not below the lowest rising trip, 10 us and 1 ms ramps
     - at least 1.5
     - 1.5362 V
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd
     - Rail at reset release less the rail at the comparator's rising crossing on the same ramp
     - at least 0
     - 0 mV
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd
     - Reset release after the bias current settles within 10 %, 10 us and 1 ms ramps
     - at least 0
     - 6.8532 us
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd
     - Rail at reset release with vref held at 0.45 V through the power-up ramp
     - at least 1.5
     - 1.62 V
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd_high_rc
     - Highest rst_n over rail while the rail rises from 0.6 to 1.50 V: 10 us and 1 ms ramps, late vref, recovery from a brown-out to 0.6 V
     - at most 0.3
     - 4.7681e-05
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd_high_rc
     - Rail at reset release, not below the lowest rising trip, 10 us and 1 ms ramps
     - at least 1.5
     - 1.5391 V
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd_high_rc
     - Rail at reset release less the rail at the comparator's rising crossing on the same ramp
     - at least 0
     - 0 mV
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd_high_rc
     - Reset release after the bias current settles within 10 %, 10 us and 1 ms ramps
     - at least 0
     - 4.0859 us
     - met on the schematic
   * - lgw_bias
     - powerup
     - ff_hot_low_vdd_high_rc
     - Rail at reset release with vref held at 0.45 V through the power-up ramp
     - at least 1.5
     - 1.62 V
     - met on the schematic
   * - lgw_core
     - hyst
     - ss_cold_high_vdd
     - Hysteresis, each preset
     - at least 20, at most 50
     - 28.381 mV
     - met on the schematic
   * - lgw_core
     - hyst
     - ss_cold_high_vdd_low_rc
     - Hysteresis, each preset
     - at least 20, at most 50
     - 26.223 mV
     - met on the schematic
   * - lgw_core
     - hyst
     - ff_hot_low_vdd
     - Hysteresis, each preset
     - at least 20, at most 50
     - 41.246 mV
     - met on the schematic
   * - lgw_core
     - hyst
     - ff_hot_low_vdd_high_rc
     - Hysteresis, each preset
     - at least 20, at most 50
     - 44.359 mV
     - met on the schematic
   * - lgw_core
     - ripple
     - ss_cold_high_vdd
     - Resets at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz
     - at most 0
     - 0
     - met on the schematic
   * - lgw_core
     - ripple
     - ss_cold_high_vdd
     - Comparator output flips at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz, hyst_sel 1
     - at most 0
     - 0
     - met on the schematic
   * - lgw_core
     - ripple
     - ss_cold_high_vdd_low_rc
     - Resets at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz
     - at most 0
     - 0
     - met on the schematic
   * - lgw_core
     - ripple
     - ss_cold_high_vdd_low_rc
     - Comparator output flips at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz, hyst_sel 1
     - at most 0
     - 0
     - met on the schematic
   * - lgw_core
     - ripple
     - ff_hot_low_vdd
     - Resets at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz
     - at most 0
     - 0
     - met on the schematic
   * - lgw_core
     - ripple
     - ff_hot_low_vdd
     - Comparator output flips at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz, hyst_sel 1
     - at most 0
     - 0
     - met on the schematic
   * - lgw_core
     - ripple
     - ff_hot_low_vdd_high_rc
     - Resets at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz
     - at most 0
     - 0
     - met on the schematic
   * - lgw_core
     - ripple
     - ff_hot_low_vdd_high_rc
     - Comparator output flips at 1.62 V with 100 mV pk-pk edge-rich ripple at 1 and 50 MHz, hyst_sel 1
     - at most 0
     - 0
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ss_cold_high_vdd
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.78066 us
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ss_cold_high_vdd
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.027432
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ss_cold_high_vdd_low_rc
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.54458 us
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ss_cold_high_vdd_low_rc
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.03383
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ff_hot_low_vdd
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.31351 us
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ff_hot_low_vdd
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.030928
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ff_hot_low_vdd_high_rc
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.4609 us
     - met on the schematic
   * - lgw_deglitch
     - dip
     - ff_hot_low_vdd_high_rc
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.02512
     - met on the schematic
   * - lgw_por
     - por
     - ss_cold_high_vdd
     - Rail at which the rail detector's Schmitt output rises on a slow rail sweep, bias and vref present
     - at least 0.9, at most 1.35
     - 1.2974 V
     - met on the schematic
   * - lgw_por
     - por
     - ss_cold_high_vdd
     - Rising less falling switch point of the rail detector's Schmitt output on the same sweep
     - at least 50
     - 285.81 mV
     - met on the schematic
   * - lgw_por
     - por
     - ss_cold_high_vdd_low_rc
     - Rail at which the rail detector's Schmitt output rises on a slow rail sweep, bias and vref present
     - at least 0.9, at most 1.35
     - 1.2975 V
     - met on the schematic
   * - lgw_por
     - por
     - ss_cold_high_vdd_low_rc
     - Rising less falling switch point of the rail detector's Schmitt output on the same sweep
     - at least 50
     - 287.2 mV
     - met on the schematic
   * - lgw_por
     - por
     - ff_hot_low_vdd
     - Rail at which the rail detector's Schmitt output rises on a slow rail sweep, bias and vref present
     - at least 0.9, at most 1.35
     - 1.0163 V
     - met on the schematic
   * - lgw_por
     - por
     - ff_hot_low_vdd
     - Rising less falling switch point of the rail detector's Schmitt output on the same sweep
     - at least 50
     - 78.354 mV
     - met on the schematic
   * - lgw_por
     - por
     - ff_hot_low_vdd_high_rc
     - Rail at which the rail detector's Schmitt output rises on a slow rail sweep, bias and vref present
     - at least 0.9, at most 1.35
     - 1.0165 V
     - met on the schematic
   * - lgw_por
     - por
     - ff_hot_low_vdd_high_rc
     - Rising less falling switch point of the rail detector's Schmitt output on the same sweep
     - at least 50
     - 78.542 mV
     - met on the schematic
   * - lgw_reset
     - dip
     - ss_cold_high_vdd
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.78066 us
     - met on the schematic
   * - lgw_reset
     - dip
     - ss_cold_high_vdd
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.027432
     - met on the schematic
   * - lgw_reset
     - dip
     - ss_cold_high_vdd_low_rc
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.54458 us
     - met on the schematic
   * - lgw_reset
     - dip
     - ss_cold_high_vdd_low_rc
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.03383
     - met on the schematic
   * - lgw_reset
     - dip
     - ff_hot_low_vdd
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.31351 us
     - met on the schematic
   * - lgw_reset
     - dip
     - ff_hot_low_vdd
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.030928
     - met on the schematic
   * - lgw_reset
     - dip
     - ff_hot_low_vdd_high_rc
     - Reset asserted after the start of a 2 us dip to 1.40 V
     - at most 1
     - 0.4609 us
     - met on the schematic
   * - lgw_reset
     - dip
     - ff_hot_low_vdd_high_rc
     - Largest move of vdd less pbias from just before a 2 us dip to 1.40 V until 2 us after it, over the edge's height
     - at most 0.05
     - 0.02512
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ss_cold_high_vdd
     - Qcrit at 1.48 V over Qcrit at 1.80 V, same corner and temperature
     - at least 0.65
     - 0.7373
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ss_cold_high_vdd
     - Bits of the 6T cell's write-read pattern read wrong, at 1.48 and 1.80 V
     - at most 0
     - 0
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ss_cold_high_vdd_low_rc
     - Qcrit at 1.48 V over Qcrit at 1.80 V, same corner and temperature
     - at least 0.65
     - 0.7373
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ss_cold_high_vdd_low_rc
     - Bits of the 6T cell's write-read pattern read wrong, at 1.48 and 1.80 V
     - at most 0
     - 0
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ff_hot_low_vdd
     - Qcrit at 1.48 V over Qcrit at 1.80 V, same corner and temperature
     - at least 0.65
     - 0.71567
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ff_hot_low_vdd
     - Bits of the 6T cell's write-read pattern read wrong, at 1.48 and 1.80 V
     - at most 0
     - 0
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ff_hot_low_vdd_high_rc
     - Qcrit at 1.48 V over Qcrit at 1.80 V, same corner and temperature
     - at least 0.65
     - 0.71567
     - met on the schematic
   * - lgw_sram6t
     - qcrit
     - ff_hot_low_vdd_high_rc
     - Bits of the 6T cell's write-read pattern read wrong, at 1.48 and 1.80 V
     - at most 0
     - 0
     - met on the schematic
