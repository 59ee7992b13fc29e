.. GENERATED FILE: written by doc/datasheet.tcl (make datasheet-plots) from /tmp/ci/rovingbeam/build/signoff/rovingbeam/spec/values.csv and signoff/rovingbeam.limits.toml; do not edit.
.. Every row of the locked limits with its values in one signoff run folder.

.. list-table:: clean-clone CI run of 2026-12-21, started 23:20 UTC, commit edf95a7 (signoff run folder /tmp/ci/rovingbeam/build/signoff/rovingbeam, 2026-12-21 23:35 UTC)
   :header-rows: 1

   * - Row
     - What
     - Limit
     - Min
     - Typ
     - Max
     - Margin
     - Source
   * - ``rms_phase``
     - RMS phase error, 57 to 64 GHz, all 32 states (worst frequency point)
     - ≤ 6 deg
     - 2.07 (fast)
     - 2.21
     - 2.31 (slow)
     - 3.69 deg
     - schematic
   * - ``rms_phase_mismatch``
     - RMS phase error under mismatch, fixed seeds, every sample (worst of 10 mismatch samples: typ sample 8)
     - ≤ 6 deg
     - 2.19 (typ sample 4)
     - —
     - 2.32 (typ sample 8)
     - 3.68 deg
     - schematic
   * - ``rms_gain``
     - RMS gain error, 57 to 64 GHz, all 32 states (worst frequency point)
     - ≤ 1.5 dB
     - 0.361 (fast)
     - 0.375
     - 0.389 (slow)
     - 1.11 dB
     - schematic
   * - ``rms_gain_mismatch``
     - RMS gain error under mismatch, fixed seeds, every sample (worst of 10 mismatch samples: typ sample 5)
     - ≤ 1.5 dB
     - 0.37 (typ sample 6)
     - —
     - 0.392 (typ sample 5)
     - 1.11 dB
     - schematic
   * - ``gain_avg``
     - gain averaged over the 32 states at 61 GHz, lumped passives included
     - ≥ -9 dB
     - 3.72 (slow)
     - 3.95
     - 3.95 (typ)
     - 12.7 dB
     - schematic
   * - ``input_match``
     - input return loss, worst of 57 to 64 GHz and every state
     - ≤ -10 dB
     - -21.7 (fast)
     - -21.3
     - -21.3 (typ)
     - 11.3 dB
     - schematic
   * - ``wake``
     - power-down release to within 0.5 dB and 3 deg of the final state, per 61 GHz carrier cycle
     - ≤ 50 ns
     - 12.6 (typ)
     - 12.6
     - 12.8 (slow)
     - 37.2 ns
     - schematic
   * - ``pd_current``
     - power-down current, analog and logic supplies plus the reference input
     - ≤ 5 uA
     - —
     - 1.46 (fast)
     - —
     - 3.54 uA
     - schematic
   * - ``active_power``
     - active power, both supplies, worst of the 32 states, controller clocked
     - ≤ 48 mW
     - —
     - 40.4
     - —
     - 7.6 mW
     - schematic
   * - ``hbt_vce``
     - largest collector-emitter voltage of any biased HBT, DC plus a -20 dBm 61 GHz input, every state
     - ≤ 1.5 V
     - 1.32 (typ)
     - 1.32
     - 1.4 (fast)
     - 0.0975 V
     - schematic
   * - ``pd_vbe``
     - in power-down every HBT base is switched to its emitter: largest base-emitter voltage
     - ≤ 0.1 V
     - 0.0362 (slow)
     - 0.041
     - 0.0413 (fast)
     - 0.0587 V
     - schematic
   * - ``function_typ``
     - controller steps all 32 phase words at 61 GHz; each step advances the output phase by 0 to 22.5 deg
     - ≥ 32 states
     - —
     - 32
     - —
     - 0 states
     - schematic
   * - ``function``
     - the same whole-circuit run at every corner
     - ≥ 32 states
     - 32 (typ)
     - 32
     - 32 (typ)
     - 0 states
     - schematic
   * - ``stability``
     - Edwards-Sinsky mu of the macro as a two-port, 1 to 200 GHz, every state: unconditionally stable
     - ≥ 1
     - 1.06 (typ)
     - 1.06
     - 1.06 (fast)
     - 0.0633
     - schematic
   * - ``model_agreement``
     - Verilog-A model against transistors, RMS phase error at 61 GHz, parameters from block runs at the same corner
     - ≤ 1 deg
     - 0.0643 (slow)
     - 0.0741
     - 0.0754 (fast)
     - 0.925 deg
     - schematic
   * - ``logic_bench``
     - failures of the controller's self-checking bench
     - ≤ 0 count
     - —
     - 0
     - —
     - 0 count
     - schematic
   * - ``logic_reset``
     - controller outputs unknown after reset
     - ≤ 0 count
     - —
     - 0
     - —
     - 0 count
     - schematic
   * - ``flow_violations``
     - routing, DRC and antenna violations of the routed controller
     - ≤ 0 count
     - —
     - 0
     - —
     - 0 count
     - configured
   * - ``flow_setup``
     - worst setup slack of the routed controller
     - ≥ 0 ns
     - —
     - 0.357
     - —
     - 0.357 ns
     - configured
   * - ``flow_hold``
     - worst hold slack of the routed controller
     - ≥ 0 ns
     - —
     - 0.0676
     - —
     - 0.0676 ns
     - configured
   * - ``wake_stretch`` (stretch)
     - wake-up within 15 ns, every corner
     - ≤ 15 ns
     - 12.6 (typ)
     - 12.6
     - 12.8 (slow)
     - 2.2 ns
     - schematic
   * - ``op1db`` (stretch)
     - output 1 dB compression at 61 GHz
     - ≥ -5 dBm
     - —
     - -7.97
     - —
     - -2.97 dBm (not met)
     - schematic
