.. GENERATED FILE: written by doc/datasheet.tcl (make datasheet-plots) from /tmp/ci/build/signoff/rovingbeam/spec/values.csv and signoff/rovingbeam.limits.toml; do not edit.
.. Every row of the locked limits with its values in one signoff run folder.

.. list-table:: the clean-clone CI run of fe8c93b, 2026-12-23, started 04:30 UTC (signoff run folder /tmp/ci/build/signoff/rovingbeam, 2026-12-23 05:02 UTC)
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
     - 2.08 (fast)
     - 2.22
     - 2.32 (slow)
     - 3.68 deg
     - schematic
   * - ``rms_phase_mismatch``
     - RMS phase error under mismatch, fixed seeds, every sample (worst of 10 mismatch samples: typ sample 2)
     - ≤ 6 deg
     - 2.18 (typ sample 1)
     - —
     - 2.38 (typ sample 2)
     - 3.62 deg
     - schematic
   * - ``rms_gain``
     - RMS gain error, 57 to 64 GHz, all 32 states (worst frequency point)
     - ≤ 1.5 dB
     - 0.357 (fast)
     - 0.37
     - 0.379 (slow)
     - 1.12 dB
     - schematic
   * - ``rms_gain_mismatch``
     - RMS gain error under mismatch, fixed seeds, every sample (worst of 10 mismatch samples: typ sample 9)
     - ≤ 1.5 dB
     - 0.369 (typ sample 5)
     - —
     - 0.389 (typ sample 9)
     - 1.11 dB
     - schematic
   * - ``gain_avg``
     - gain averaged over the 32 states at 61 GHz, lumped passives included
     - ≥ -9 dB
     - 2.6 (slow)
     - 3.19
     - 3.68 (fast)
     - 11.6 dB
     - schematic
   * - ``input_match``
     - input return loss, worst of 57 to 64 GHz and every state
     - ≤ -10 dB
     - -21.8 (fast)
     - -21.4
     - -21.4 (typ)
     - 11.4 dB
     - schematic
   * - ``wake``
     - power-down release to within 0.5 dB and 3 deg of the final state, per 61 GHz carrier cycle
     - ≤ 50 ns
     - 11.6 (typ)
     - 11.6
     - 11.9 (slow)
     - 38.1 ns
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
     - 43.5
     - —
     - 4.51 mW
     - schematic
   * - ``hbt_vce``
     - largest collector-emitter voltage of any biased HBT, DC plus a -20 dBm 61 GHz input, every state
     - ≤ 1.5 V
     - 1.32 (typ)
     - 1.32
     - 1.4 (fast)
     - 0.104 V
     - schematic
   * - ``pd_vbe``
     - in power-down every HBT base is switched to its emitter: largest base-emitter voltage
     - ≤ 0.1 V
     - 0.0361 (slow)
     - 0.0409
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
     - 0.0102 (slow)
     - 0.0108
     - 0.0365 (fast)
     - 0.964 deg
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
     - 11.6 (typ)
     - 11.6
     - 11.9 (slow)
     - 3.15 ns
     - schematic
   * - ``op1db`` (stretch)
     - output 1 dB compression at 61 GHz
     - ≥ -5 dBm
     - —
     - -8.87
     - —
     - -3.87 dBm (not met)
     - schematic
