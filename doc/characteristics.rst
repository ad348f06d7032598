.. Written by scripts/datasheet.py from the signoff run of commit d4ac71d.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 12 12 12 14 8

   * - Row
     - Description
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
     - Status
   * - function_typical
     - Rotating average gain error at typical, each polarity
     - -0.2 to 0.2 %
     - -0.00999 / -0.00999
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - gain_error
     - Rotating average gain error over two rotations, each polarity
     - -0.2 to 0.2 %
     - -0.00999 / -0.00999
     - -0.01037 / -0.01037
     - -0.01213 / -0.01213
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - gain_extracted
     - Rotating average gain error with the extracted ring, each polarity
     - -0.2 to 0.2 %
     - 
     - -0.01037 / -0.01037
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - held_vs_rotating
     - Mean of the eight held-state gains against the rotating average
     - -0.03 to 0.03 %
     - 0.00654 / 0.00658
     - 0.00634 / 0.0063
     - 0.00761 / 0.00781
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - supply_current
     - Analog supply current at 3.3 V and 27 C
     - at most 450 uA
     - 307.99 / 307.99
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - input_offset
     - Input-referred offset before calibration, reported only
     - reported
     - 0.69 / -0.69
     - 0.46 / -0.46
     - 0.92 / -0.92
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - gain_error_tight
     - Rotating average gain error, stretch
     - -0.05 to 0.05 %
     - -0.00999 / -0.00999
     - -0.01037 / -0.01037
     - -0.01213 / -0.01213
     - transistors; core extracted flat with its blocks, capacitance only
     - met (stretch)
   * - held_sigma
     - Sigma of the mean held-state gain over mismatch, no trim
     - at most 0.03 %
     - 0.00032421
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - state_sigma
     - Sigma of one held-state gain over mismatch
     - reported
     - 0.18397
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - linearity
     - Nonlinearity of the averaged transfer over +-50 mV, of full scale
     - at most 0.05 %
     - 0.00083
     - 0.00095
     - 0.00054
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - phase_margin
     - Phase margin of each op-amp in its worst state, 2 pF load
     - at least 55 deg
     - 66.268
     - 69.523
     - 61.322
     - transistors; bias, op-amp, polarity multiplexer, ring extracted, capacitance only; bus loads from the core's extraction
     - met
   * - startup
     - Bias error from 50 us after a 10 us supply ramp
     - at most 1 %
     - 0.0065811
     - 0.0065305
     - 0.0068003
     - transistors; bias, op-amp, polarity multiplexer, switch driver extracted, capacitance only
     - met
   * - model_agreement
     - Model average gain against the transistors
     - -0.02 to 0.02 %
     - -0.00139 / -0.00084
     - -0.00145 / -0.00133
     - -0.00113 / -0.00025
     - model against transistors
     - met
   * - logic_bench
     - Sequencer bench failures around the model
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - logic_reset
     - Unknown sequencer outputs after reset
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - flow_setup
     - Sequencer setup slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 998.69
     - 
     - 
     - OpenROAD flow
     - met
   * - flow_hold
     - Sequencer hold slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.096334
     - 
     - 
     - OpenROAD flow
     - met
   * - flow_route
     - Violations left after the sequencer is routed
     - at most 0
     - 0
     - 
     - 
     - OpenROAD flow
     - met
   * - rotation
     - Clock periods in the gain windows whose ring state is not the next one
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - rotation_sign
     - Rotations in the gain windows whose average output has the wrong sign
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - late_window
     - Gain with the -40 mV window one period later, against the gain
     - -0.002 to 0.002 %
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - model_tau
     - Closed-loop settling time constant after a bridge reversal
     - at most 430 ns
     - 258.11
     - 298.53
     - 223.37
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - model_area
     - Error area of one state change, in ns times the output
     - -1.6 to 1.6 ns
     - -1.2382
     - -1.217
     - -1.3657
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - offset_in
     - Input-referred offset over mismatch, largest sample
     - reported
     - 4081.6, largest of 20
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - offset_in_mean
     - Input-referred offset over mismatch, mean
     - reported
     - 391.45
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - offset_in_sigma
     - Input-referred offset over mismatch, sigma
     - reported
     - 1987.3
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - offset_out
     - Output offset of the worst state over mismatch, largest sample
     - reported
     - 28.691, largest of 20
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - offset_out_mean
     - Output offset of the worst state over mismatch, mean
     - reported
     - 2.7484
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - offset_out_sigma
     - Output offset of the worst state over mismatch, sigma
     - reported
     - 13.951
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - measured (stretch)
   * - startup_branch
     - Start-up branch current at the end of the start-up run, of the bias
     - at most 1 %
     - 0.19123
     - 0.03785
     - 0.27071
     - transistors; op-amp, switch driver extracted, capacitance only; bias schematic
     - met
   * - startup_unpowered_bias
     - Bias current with vddl held at 0 or late, of its running value
     - at most 1 %
     - 0.13564
     - 0.25409
     - 0.061104
     - transistors; bias, op-amp, polarity multiplexer, switch driver extracted, capacitance only
     - met
   * - startup_unpowered_closed
     - Ring and polarity switches closed with vddl held at 0 or late
     - at most 0
     - 0
     - 0
     - 0
     - transistors; bias, op-amp, polarity multiplexer, switch driver extracted, capacitance only
     - met
   * - switch_flip
     - Level shifter reaches both rails (1) or not (0)
     - at least 1
     - 1
     - 1
     - 1
     - transistors; switch driver extracted, capacitance only
     - met
   * - switch_dead_time_min
     - Shortest dead time between one switch opening and the next closing
     - at least 10 ns
     - 14.676
     - 16.72
     - 13.61
     - transistors; switch driver extracted, capacitance only
     - met
   * - switch_dead_time_max
     - Longest dead time between one switch opening and the next closing
     - at most 30 ns
     - 14.68
     - 16.72
     - 13.62
     - transistors; switch driver extracted, capacitance only
     - met
   * - switch_sf_flip
     - Level shifter flips at sf, -40 C, 3.6 V, vddl 1.08 V
     - at least 1
     - 1
     - 
     - 
     - transistors; switch driver extracted, capacitance only
     - met
   * - switch_sf_dead_time_min
     - Shortest dead time at sf, -40 C, 3.6 V, vddl 1.08 V
     - at least 10 ns
     - 13.46
     - 
     - 
     - transistors; switch driver extracted, capacitance only
     - met
   * - switch_sf_dead_time_max
     - Longest dead time at sf, -40 C, 3.6 V, vddl 1.08 V
     - at most 30 ns
     - 13.47
     - 
     - 
     - transistors; switch driver extracted, capacitance only
     - met
   * - seq_gates
     - Output bits, sampled once a clock, where the gate netlist in ngspice differs from the RTL
     - at most 0
     - 0
     - 0
     - 0
     - gate netlist, transistors
     - met
   * - gate_netlist
     - Output bits, over all checks, where the gate netlist in Icarus differs from the RTL
     - at most 0
     - 0
     - 
     - 
     - gate netlist in Icarus
     - met
   * - gate_reset
     - Unknown outputs of the gate netlist in Icarus after reset
     - at most 0
     - 0
     - 
     - 
     - gate netlist in Icarus
     - met
   * - acquisition_time
     - Time for the converter's 2 pF sample to settle within 0.01 %, worst of the acquisitions
     - at most 5 us
     - 1.6434
     - 1.893
     - 1.4486
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - idd_by_corner
     - Analog supply current at each corner
     - reported uA
     - 307.99
     - 231.77
     - 479.52
     - transistors; core extracted flat with its blocks, capacitance only
     - reported
   * - spread_ratio
     - State sigma over held-mean sigma, stretch
     - at least 10
     - 567.45
     - 
     - 
     - transistors; core extracted flat with its blocks, capacitance only
     - recorded (stretch)
   * - ring_ratio
     - Worst held-state divider ratio of the drawn ring against 7
     - -0.05 to 0.05 %
     - 3.8034e-07
     - 7.3399e-08
     - 0.0013755
     - transistors; ring extracted, capacitance only
     - met
   * - ring_drc
     - Kit DRC of the drawn ring
     - clean
     - no violation
     - 
     - 
     - layout
     - met
   * - ring_lvs
     - LVS of the drawn ring
     - match
     - 106 devices and 104 ports match
     - 
     - 
     - layout
     - met
   * - ring_area
     - Area of the drawn ring
     - reported um2
     - 13983
     - 
     - 
     - layout
     - reported
   * - opamp_dc_gain
     - Open-loop DC gain into 8.75 kohm, fed from vitora_bias
     - at least 94 dB
     - 107.32
     - 106.49
     - 100.61
     - transistors; bias, op-amp extracted, capacitance only
     - met
   * - opamp_drc
     - Kit DRC of the drawn op-amp
     - clean
     - no violation; no violation
     - 
     - 
     - layout
     - met
   * - opamp_lvs
     - LVS of the drawn op-amp
     - match
     - 17 devices and 6 ports match; 27 devices and 6 ports match
     - 
     - 
     - layout
     - met
   * - opamp_area
     - Area of the drawn op-amp
     - reported um2
     - 14580
     - 
     - 
     - layout
     - reported
   * - swdrv_flip
     - Level shifter reaches both rails (1) or not (0)
     - at least 1
     - 1
     - 1
     - 1
     - transistors; sg13g2_buf_1, sg13g2_dfrbp_1, switch driver extracted, capacitance only
     - met
   * - swdrv_dead_time_min
     - Shortest dead time between one switch opening and the next closing
     - at least 10 ns
     - 14.677
     - 16.72
     - 13.61
     - transistors; sg13g2_buf_1, sg13g2_dfrbp_1, switch driver extracted, capacitance only
     - met
   * - swdrv_dead_time_max
     - Longest dead time between one switch opening and the next closing
     - at most 30 ns
     - 14.68
     - 16.72
     - 13.62
     - transistors; sg13g2_buf_1, sg13g2_dfrbp_1, switch driver extracted, capacitance only
     - met
   * - swdrv_drc
     - Kit DRC of the drawn switch driver
     - clean
     - no violation
     - 
     - 
     - layout
     - met
   * - swdrv_lvs
     - LVS of the drawn switch driver
     - match
     - 27 devices and 6 ports match
     - 
     - 
     - layout
     - met
   * - swdrv_area
     - Area of the drawn switch driver
     - reported um2
     - 544.05
     - 
     - 
     - layout
     - reported
   * - bias_startup
     - Bias current from 50 us after a 10 us supply ramp, against its final value
     - at most 1 %
     - 0.00026123
     - 0.0002275
     - 0.00038492
     - transistors; bias extracted, capacitance only
     - met
   * - bias_drc
     - Kit DRC of the drawn bias
     - clean
     - no violation
     - 
     - 
     - layout
     - met
   * - bias_lvs
     - LVS of the drawn bias
     - match
     - 17 devices and 6 ports match
     - 
     - 
     - layout
     - met
   * - bias_area
     - Area of the drawn bias
     - reported um2
     - 2996.9
     - 
     - 
     - layout
     - reported
   * - polmux_ron
     - Largest on-resistance of a closed path over 1.0 to 1.5 V
     - at most 5 kohm
     - 0.63158
     - 0.78379
     - 0.69286
     - transistors; polarity multiplexer, switch driver extracted, capacitance only
     - met
   * - polmux_drc
     - Kit DRC of the drawn polarity multiplexer
     - clean
     - no violation; no violation
     - 
     - 
     - layout
     - met
   * - polmux_lvs
     - LVS of the drawn polarity multiplexer
     - match
     - 8 devices and 10 ports match; 27 devices and 6 ports match
     - 
     - 
     - layout
     - met
   * - polmux_area
     - Area of the drawn polarity multiplexer
     - reported um2
     - 911.36
     - 
     - 
     - layout
     - reported
   * - core_held_gain
     - Held-state gain between +40 and -40 mV, error from 7
     - -0.05 to 0.05 %
     - -0.0025692
     - -0.0027463
     - -0.0040383
     - transistors; core extracted flat with its blocks, capacitance only
     - met
   * - core_area
     - Core outline with rails, rings and wiring
     - at most 120000 um2
     - 
     - 
     - 
     - layout
     - met
   * - core_drc
     - Kit DRC of the drawn core
     - clean
     - no violation
     - 
     - 
     - layout
     - met
   * - core_lvs
     - LVS of the drawn core
     - match
     - 1562 devices and 58 ports match
     - 
     - 
     - layout
     - met
