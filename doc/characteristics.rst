.. Written by scripts/datasheet.py from the signoff run of commit 9f86cc8.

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
     - -0.00919 / -0.00919
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - gain_error
     - Rotating average gain error over two rotations, each polarity
     - -0.2 to 0.2 %
     - -0.00919 / -0.00919
     - -0.00956 / -0.00956
     - -0.01097 / -0.01097
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - gain_extracted
     - Rotating average gain error with the extracted ring, each polarity
     - -0.2 to 0.2 %
     - 
     - -0.00956 / -0.00956
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - held_vs_rotating
     - Mean of the eight held-state gains against the rotating average
     - -0.03 to 0.03 %
     - 0.00554 / 0.00557
     - 0.00527 / 0.00522
     - 0.00653 / 0.00654
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - supply_current
     - Analog supply current at 3.3 V and 27 C
     - at most 450 uA
     - 310.02 / 310.02
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - input_offset
     - Input-referred offset before calibration, reported only
     - reported
     - 0.85 / -0.85
     - 0.55 / -0.55
     - 1.13 / -1.13
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - gain_error_tight
     - Rotating average gain error, stretch
     - -0.05 to 0.05 %
     - -0.00919 / -0.00919
     - -0.00956 / -0.00956
     - -0.01097 / -0.01097
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met (stretch)
   * - held_sigma
     - Sigma of the mean held-state gain over mismatch, no trim
     - at most 0.03 %
     - 0.00034308
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - state_sigma
     - Sigma of one held-state gain over mismatch
     - reported
     - 0.17661
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - linearity
     - Nonlinearity of the averaged transfer over +-50 mV, of full scale
     - at most 0.05 %
     - 0.00096
     - 0.00118
     - 0.00063
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - phase_margin
     - Phase margin of each op-amp in its worst state, 2 pF load
     - at least 55 deg
     - 65.996
     - 69.242
     - 61.046
     - transistors; op-amp, ring extracted, capacitance only
     - met
   * - startup
     - Bias error from 50 us after a 10 us supply ramp
     - at most 1 %
     - 0.0022966
     - 0.0021141
     - 0.0027805
     - transistors; op-amp, switch driver extracted, capacitance only
     - met
   * - model_agreement
     - Model average gain against the transistors
     - -0.02 to 0.02 %
     - -0.00146 / -0.00093
     - -0.00161 / -0.00148
     - -0.001 / -0.00026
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
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - rotation_sign
     - Rotations in the gain windows whose average output has the wrong sign
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - late_window
     - Gain with the -40 mV window one period later, against the gain
     - -0.002 to 0.002 %
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - model_tau
     - Closed-loop settling time constant after a bridge reversal
     - at most 430 ns
     - 253.52
     - 295.34
     - 218.4
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - model_area
     - Error area of one state change, in ns times the output
     - -1.6 to 1.6 ns
     - -1.0933
     - -1.0759
     - -1.176
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - offset_in
     - Input-referred offset over mismatch, largest sample
     - reported
     - -4351.9, largest of 20
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - offset_in_mean
     - Input-referred offset over mismatch, mean
     - reported
     - -601.52
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - offset_in_sigma
     - Input-referred offset over mismatch, sigma
     - reported
     - 2006
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - offset_out
     - Output offset of the worst state over mismatch, largest sample
     - reported
     - -30.544, largest of 20
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - offset_out_mean
     - Output offset of the worst state over mismatch, mean
     - reported
     - -4.2188
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - offset_out_sigma
     - Output offset of the worst state over mismatch, sigma
     - reported
     - 14.073
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - measured (stretch)
   * - startup_branch
     - Start-up branch current at the end of the start-up run, of the bias
     - at most 1 %
     - 0.18833
     - 0.037572
     - 0.26365
     - transistors; op-amp, switch driver extracted, capacitance only
     - met
   * - startup_unpowered_bias
     - Bias current with vddl held at 0 or late, of its running value
     - at most 1 %
     - 2.4486e-05
     - 1.0291e-07
     - 0.0046825
     - transistors; op-amp, switch driver extracted, capacitance only
     - met
   * - startup_unpowered_closed
     - Ring and polarity switches closed with vddl held at 0 or late
     - at most 0
     - 0
     - 0
     - 0
     - transistors; op-amp, switch driver extracted, capacitance only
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
     - 17.05
     - 19.59
     - 15.56
     - transistors; switch driver extracted, capacitance only
     - met
   * - switch_dead_time_max
     - Longest dead time between one switch opening and the next closing
     - at most 30 ns
     - 17.06
     - 19.593
     - 15.57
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
     - 15.8
     - 
     - 
     - transistors; switch driver extracted, capacitance only
     - met
   * - switch_sf_dead_time_max
     - Longest dead time at sf, -40 C, 3.6 V, vddl 1.08 V
     - at most 30 ns
     - 15.81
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
     - 1.6355
     - 1.8917
     - 1.4328
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - met
   * - idd_by_corner
     - Analog supply current at each corner
     - reported uA
     - 310.02
     - 231.88
     - 487.08
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - reported
   * - spread_ratio
     - State sigma over held-mean sigma, stretch
     - at least 10
     - 514.78
     - 
     - 
     - transistors; op-amp, ring, switch driver extracted, capacitance only
     - recorded (stretch)
   * - ring_ratio
     - Worst held-state divider ratio of the drawn ring against 7
     - -0.05 to 0.05 %
     - 3.8034e-07
     - 7.3399e-08
     - 0.0013755
     - ring extracted, alone, capacitance only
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
     - 107.34
     - 106.49
     - 100.69
     - op-amp extracted, alone, capacitance only
     - met
   * - opamp_drc
     - Kit DRC of the drawn op-amp
     - clean
     - no violation
     - 
     - 
     - layout
     - met
   * - opamp_lvs
     - LVS of the drawn op-amp
     - match
     - 27 devices and 6 ports match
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
     - switch driver extracted, alone, capacitance only
     - met
   * - swdrv_dead_time_min
     - Shortest dead time between one switch opening and the next closing
     - at least 10 ns
     - 17.05
     - 19.59
     - 15.569
     - switch driver extracted, alone, capacitance only
     - met
   * - swdrv_dead_time_max
     - Longest dead time between one switch opening and the next closing
     - at most 30 ns
     - 17.051
     - 19.6
     - 15.57
     - switch driver extracted, alone, capacitance only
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
