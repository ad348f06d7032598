.. Written by scripts/datasheet.py from the signoff run of commit f6111d3.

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
     - -0.00357 / -0.00358
     - 
     - 
     - transistors, ring extracted
     - met
   * - gain_error
     - Rotating average gain error over two rotations, each polarity
     - -0.2 to 0.2 %
     - -0.00357 / -0.00358
     - -0.00398 / -0.00398
     - -0.00557 / -0.00557
     - transistors, ring extracted
     - met
   * - gain_extracted
     - Rotating average gain error with the extracted ring, each polarity
     - -0.2 to 0.2 %
     - 
     - -0.00398 / -0.00398
     - 
     - transistors, ring extracted
     - met
   * - held_vs_rotating
     - Mean of the eight held-state gains against the rotating average
     - -0.03 to 0.03 %
     - 0.00142 / 0.00144
     - 0.00188 / 0.00203
     - 0.0015 / 0.00152
     - transistors, ring extracted
     - met
   * - supply_current
     - Analog supply current at 3.3 V and 27 C
     - at most 450 uA
     - 309.39 / 309.39
     - 
     - 
     - transistors, ring extracted
     - met
   * - input_offset
     - Input-referred offset before calibration, reported only
     - reported
     - 1.54 / -1.54
     - 1.21 / -1.22
     - 1.72 / -1.72
     - transistors, ring extracted
     - measured (stretch)
   * - gain_error_tight
     - Rotating average gain error, stretch
     - -0.05 to 0.05 %
     - -0.00357 / -0.00358
     - -0.00398 / -0.00398
     - -0.00557 / -0.00557
     - transistors, ring extracted
     - met (stretch)
   * - held_sigma
     - Sigma of the mean held-state gain over mismatch, no trim
     - at most 0.03 %
     - 0.00041059
     - 
     - 
     - transistors, ring extracted
     - met
   * - state_sigma
     - Sigma of one held-state gain over mismatch
     - reported
     - 0.19885
     - 
     - 
     - transistors, ring extracted
     - measured (stretch)
   * - linearity
     - Nonlinearity of the averaged transfer over +-50 mV, of full scale
     - at most 0.05 %
     - 0.00043
     - 0.00036
     - 0.00055
     - transistors, ring extracted
     - met
   * - phase_margin
     - Phase margin of each op-amp in its worst state, 2 pF load
     - at least 55 deg
     - 77.162
     - 79.901
     - 72.475
     - transistors, ring extracted
     - met
   * - startup
     - Bias error from 50 us after a 10 us supply ramp
     - at most 1 %
     - 0.0018971
     - 0.0019936
     - 0.002654
     - transistors, schematic
     - met
   * - model_agreement
     - Model average gain against the transistors
     - -0.02 to 0.02 %
     - -0.00052 / -0.00049
     - -0.00015 / -0.00027
     - -0.00037 / -0.00029
     - model against transistors, ring extracted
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
     - transistors, ring extracted
     - met
   * - rotation_sign
     - Rotations in the gain windows whose average output has the wrong sign
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors, ring extracted
     - met
   * - late_window
     - Gain with the -40 mV window one period later, against the gain
     - -0.002 to 0.002 %
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - transistors, ring extracted
     - met
   * - model_tau
     - Closed-loop settling time constant after a bridge reversal
     - at most 430 ns
     - 255.61
     - 299.08
     - 213.07
     - transistors, ring extracted
     - met
   * - model_area
     - Error area of one state change, in ns times the output
     - -1.6 to 1.6 ns
     - -0.3023
     - -0.3179
     - -0.2922
     - transistors, ring extracted
     - met
   * - startup_branch
     - Start-up branch current at the end of the start-up run, of the bias
     - at most 1 %
     - 0.18832
     - 0.03757
     - 0.26364
     - transistors, schematic
     - met
   * - startup_unpowered_bias
     - Bias current with vddl held at 0 or late, of its running value
     - at most 1 %
     - 2.0105e-05
     - 8.0483e-08
     - 0.0047664
     - transistors, schematic
     - met
   * - startup_unpowered_closed
     - Ring and polarity switches closed with vddl held at 0 or late
     - at most 0
     - 0
     - 0
     - 0
     - transistors, schematic
     - met
   * - switch_flip
     - Level shifter reaches both rails (1) or not (0)
     - at least 1
     - 1
     - 1
     - 1
     - transistors, schematic
     - met
   * - switch_dead_time_min
     - Shortest dead time between one switch opening and the next closing
     - at least 10 ns
     - 20.134
     - 23.66
     - 17.768
     - transistors, schematic
     - met
   * - switch_dead_time_max
     - Longest dead time between one switch opening and the next closing
     - at most 30 ns
     - 20.14
     - 23.675
     - 17.78
     - transistors, schematic
     - met
   * - switch_sf_flip
     - Level shifter flips at sf, -40 C, 3.6 V, vddl 1.08 V
     - at least 1
     - 1
     - 
     - 
     - transistors, schematic
     - met
   * - switch_sf_dead_time_min
     - Shortest dead time at sf, -40 C, 3.6 V, vddl 1.08 V
     - at least 10 ns
     - 19.32
     - 
     - 
     - transistors, schematic
     - met
   * - switch_sf_dead_time_max
     - Longest dead time at sf, -40 C, 3.6 V, vddl 1.08 V
     - at most 30 ns
     - 19.331
     - 
     - 
     - transistors, schematic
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
   * - idd_by_corner
     - Analog supply current at each corner
     - reported uA
     - 309.39
     - 231.36
     - 486.45
     - transistors, ring extracted
     - reported
   * - spread_ratio
     - State sigma over held-mean sigma, stretch
     - at least 10
     - 484.31
     - 
     - 
     - transistors, ring extracted
     - recorded (stretch)
   * - ring_ratio
     - Worst held-state divider ratio of the drawn ring against 7
     - -0.05 to 0.05 %
     - 3.8034e-07
     - 7.3397e-08
     - 0.0013755
     - ring extracted, alone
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
