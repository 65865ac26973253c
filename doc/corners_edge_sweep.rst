Supply edge sweep, earlier circuit
==================================

This is the supply edge sweep of ``make corners`` as ``scripts/corners.py`` wrote it into the corners record at commit 9a70a39, on the sequencer's Yosys gate netlist, before the routed sequencer and the power-down and flow-through logic. The sweep was not run again on the current circuit, so its figures describe that earlier circuit only. Do not edit.

One supply edge stepped through the read window
-----------------------------------------------

Run ``signoff sim corners/crossings.toml read_edge --corner fs,ss --at edge_ns=-1,-0.5,0,0.5,1,1.5,2,2.5,3,3.5,4,4.5,5,5.5,6,6.5,7,7.5,8,8.5,9,9.5,10,10.5,11,11.5,12,12.5,13,13.5 --at edge_sign=1,-1 -j 6 --out build/corners/edge_sweep``. The command's summary: Schematic of sky130_fd_sc_hd__inv_1, bias, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__xor2_1 and 22 more.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Reads of 0xF after 0x0 and 0x0 after 0xF with one supply edge in the window: wrong or invalid bits
     - at most 0
     - 0
     -  
     - fs edge_ns=-1.0 edge_sign=1.0
     - met on the schematic
   * - Access time with one supply edge in the window
     - at most 15
     - 13.112
     - ns
     - ss edge_ns=12.0 edge_sign=-1.0
     - met on the schematic
   * - X below VCLAMP on bits that read 1 with one supply edge in the window
     - at most 50
     - 49.53
     - mV
     - fs edge_ns=0.5 edge_sign=-1.0
     - met on the schematic

Figures printed by each run of ``read_edge``:

.. list-table::
   :header-rows: 1

   * - Run
     - bit_errors
     - access_ns
     - idd_ma
     - q_slack_ns
     - x_dip_mv
     - x_rise_mv
     - ripple_phase_worst_ns
   * - fs_edge_ns_-0.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3868
     - 1.748
     - 33.75
     - 156.7
     - 17.4
   * - fs_edge_ns_-0.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3781
     - 1.833
     - 33.96
     - 152.8
     - 17.4
   * - fs_edge_ns_-1.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3868
     - 1.748
     - 32.07
     - 156.7
     - 17.4
   * - fs_edge_ns_-1.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3781
     - 1.833
     - 34.4
     - 152.7
     - 17.4
   * - fs_edge_ns_0.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3867
     - 1.748
     - 38.23
     - 156.7
     - 17.4
   * - fs_edge_ns_0.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3781
     - 1.833
     - 28.5
     - 153.5
     - 17.4
   * - fs_edge_ns_0.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3869
     - 1.748
     - 49.53
     - 156.7
     - 17.4
   * - fs_edge_ns_0.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3782
     - 1.833
     - 17.58
     - 153.2
     - 17.4
   * - fs_edge_ns_1.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3868
     - 1.748
     - 43.92
     - 156.7
     - 17.4
   * - fs_edge_ns_1.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.378
     - 1.833
     - 18.88
     - 151.9
     - 17.4
   * - fs_edge_ns_1.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3868
     - 1.748
     - 32.51
     - 159.5
     - 17.4
   * - fs_edge_ns_1.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.378
     - 1.833
     - 31.89
     - 151.9
     - 17.4
   * - fs_edge_ns_10.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3881
     - 1.764
     - 32.51
     - 173.9
     - 17.4
   * - fs_edge_ns_10.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3766
     - 1.828
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_10.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3882
     - 1.779
     - 32.51
     - 162.5
     - 17.4
   * - fs_edge_ns_10.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3765
     - 1.78
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_11.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3883
     - 1.836
     - 32.51
     - 156.7
     - 17.4
   * - fs_edge_ns_11.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3765
     - 1.761
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_11.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3882
     - 1.833
     - 32.51
     - 156.7
     - 17.4
   * - fs_edge_ns_11.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3764
     - 1.749
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_12.0_edge_sign_-1.0
     - 0
     - 12.9
     - 0.3885
     - 1.833
     - 32.51
     - 156.7
     - 17.4
   * - fs_edge_ns_12.0_edge_sign_1.0
     - 0
     - 12.85
     - 0.3767
     - 1.749
     - 32.64
     - 155.1
     - 17.4
   * - fs_edge_ns_12.5_edge_sign_-1.0
     - 0
     - 12.87
     - 0.3884
     - 1.833
     - 32.51
     - 156.7
     - 17.4
   * - fs_edge_ns_12.5_edge_sign_1.0
     - 0
     - 12.85
     - 0.3764
     - 1.749
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_13.0_edge_sign_-1.0
     - 0
     - 12.86
     - 0.3885
     - 1.833
     - 32.51
     - 156.7
     - 17.4
   * - fs_edge_ns_13.0_edge_sign_1.0
     - 0
     - 12.89
     - 0.3765
     - 1.749
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_13.5_edge_sign_-1.0
     - 0
     - 12.84
     - 0.3884
     - 1.833
     - 32.51
     - 156.7
     - 17.4
   * - fs_edge_ns_13.5_edge_sign_1.0
     - 0
     - 12.88
     - 0.3764
     - 1.749
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_2.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.387
     - 1.748
     - 32.51
     - 162.7
     - 17.4
   * - fs_edge_ns_2.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3781
     - 1.833
     - 32.64
     - 151.9
     - 17.4
   * - fs_edge_ns_2.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3868
     - 1.748
     - 32.51
     - 165.2
     - 17.4
   * - fs_edge_ns_2.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3779
     - 1.833
     - 32.64
     - 151.9
     - 17.4
   * - fs_edge_ns_3.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.387
     - 1.748
     - 32.51
     - 169.1
     - 17.4
   * - fs_edge_ns_3.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.378
     - 1.833
     - 32.64
     - 151.9
     - 17.4
   * - fs_edge_ns_3.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.387
     - 1.748
     - 32.51
     - 171.7
     - 17.4
   * - fs_edge_ns_3.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3778
     - 1.833
     - 32.64
     - 151.9
     - 17.4
   * - fs_edge_ns_4.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3871
     - 1.748
     - 32.51
     - 173.8
     - 17.4
   * - fs_edge_ns_4.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3777
     - 1.833
     - 32.64
     - 151.9
     - 17.4
   * - fs_edge_ns_4.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3872
     - 1.748
     - 32.51
     - 175.3
     - 17.4
   * - fs_edge_ns_4.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3776
     - 1.833
     - 32.64
     - 151.9
     - 17.4
   * - fs_edge_ns_5.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3872
     - 1.748
     - 32.51
     - 176.2
     - 17.4
   * - fs_edge_ns_5.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3775
     - 1.833
     - 32.64
     - 152.7
     - 17.4
   * - fs_edge_ns_5.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3874
     - 1.748
     - 32.51
     - 177
     - 17.4
   * - fs_edge_ns_5.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3775
     - 1.833
     - 32.64
     - 153.9
     - 17.4
   * - fs_edge_ns_6.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3874
     - 1.748
     - 32.51
     - 177.6
     - 17.4
   * - fs_edge_ns_6.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3773
     - 1.833
     - 32.64
     - 154.6
     - 17.4
   * - fs_edge_ns_6.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3875
     - 1.749
     - 32.51
     - 178
     - 17.4
   * - fs_edge_ns_6.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3772
     - 1.833
     - 32.64
     - 155.2
     - 17.4
   * - fs_edge_ns_7.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3878
     - 1.748
     - 32.51
     - 178
     - 17.4
   * - fs_edge_ns_7.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3772
     - 1.833
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_7.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3878
     - 1.748
     - 32.51
     - 178
     - 17.4
   * - fs_edge_ns_7.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.377
     - 1.833
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_8.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.388
     - 1.748
     - 32.51
     - 177.7
     - 17.4
   * - fs_edge_ns_8.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3771
     - 1.833
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_8.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3879
     - 1.748
     - 32.51
     - 177.5
     - 17.4
   * - fs_edge_ns_8.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3769
     - 1.833
     - 32.64
     - 155.5
     - 17.4
   * - fs_edge_ns_9.0_edge_sign_-1.0
     - 0
     - 12.88
     - 0.388
     - 1.748
     - 32.51
     - 177.2
     - 17.4
   * - fs_edge_ns_9.0_edge_sign_1.0
     - 0
     - 12.84
     - 0.3768
     - 1.833
     - 32.64
     - 155.6
     - 17.4
   * - fs_edge_ns_9.5_edge_sign_-1.0
     - 0
     - 12.88
     - 0.3881
     - 1.735
     - 32.51
     - 176.8
     - 17.4
   * - fs_edge_ns_9.5_edge_sign_1.0
     - 0
     - 12.84
     - 0.3768
     - 1.811
     - 32.64
     - 155.5
     - 17.4
   * - ss_edge_ns_-0.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5063
     - 1.466
     - 27.66
     - 125.7
     - 17.4
   * - ss_edge_ns_-0.5_edge_sign_1.0
     - 0
     - 13
     - 0.4946
     - 1.64
     - 31.99
     - 122
     - 17.4
   * - ss_edge_ns_-1.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5062
     - 1.466
     - 26.29
     - 125.7
     - 17.4
   * - ss_edge_ns_-1.0_edge_sign_1.0
     - 0
     - 13
     - 0.4947
     - 1.64
     - 30.89
     - 121.3
     - 17.4
   * - ss_edge_ns_0.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5063
     - 1.466
     - 30.07
     - 125.7
     - 17.4
   * - ss_edge_ns_0.0_edge_sign_1.0
     - 0
     - 13
     - 0.4946
     - 1.64
     - 31.21
     - 123.5
     - 17.4
   * - ss_edge_ns_0.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5065
     - 1.466
     - 36.76
     - 125.7
     - 17.4
   * - ss_edge_ns_0.5_edge_sign_1.0
     - 0
     - 13
     - 0.4946
     - 1.64
     - 21.04
     - 123.3
     - 17.4
   * - ss_edge_ns_1.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5064
     - 1.466
     - 45.66
     - 125.7
     - 17.4
   * - ss_edge_ns_1.0_edge_sign_1.0
     - 0
     - 13
     - 0.4945
     - 1.641
     - 15.17
     - 119.1
     - 17.4
   * - ss_edge_ns_1.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5063
     - 1.466
     - 35.27
     - 129.3
     - 17.4
   * - ss_edge_ns_1.5_edge_sign_1.0
     - 0
     - 13
     - 0.4945
     - 1.641
     - 18.13
     - 119.1
     - 17.4
   * - ss_edge_ns_10.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5088
     - 1.474
     - 27.9
     - 139.7
     - 17.4
   * - ss_edge_ns_10.0_edge_sign_1.0
     - 0
     - 13
     - 0.492
     - 1.63
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_10.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5089
     - 1.536
     - 27.9
     - 129.6
     - 17.4
   * - ss_edge_ns_10.5_edge_sign_1.0
     - 0
     - 13
     - 0.492
     - 1.548
     - 26.52
     - 125.5
     - 17.4
   * - ss_edge_ns_11.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5089
     - 1.626
     - 27.9
     - 125.7
     - 17.4
   * - ss_edge_ns_11.0_edge_sign_1.0
     - 0
     - 13
     - 0.4917
     - 1.505
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_11.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5092
     - 1.64
     - 27.9
     - 125.7
     - 17.4
   * - ss_edge_ns_11.5_edge_sign_1.0
     - 0
     - 13
     - 0.4918
     - 1.478
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_12.0_edge_sign_-1.0
     - 0
     - 13.11
     - 0.5091
     - 1.64
     - 27.9
     - 125.7
     - 17.4
   * - ss_edge_ns_12.0_edge_sign_1.0
     - 0
     - 13.01
     - 0.4916
     - 1.466
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_12.5_edge_sign_-1.0
     - 0
     - 13.08
     - 0.5092
     - 1.64
     - 27.9
     - 125.7
     - 17.4
   * - ss_edge_ns_12.5_edge_sign_1.0
     - 0
     - 13.01
     - 0.4917
     - 1.466
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_13.0_edge_sign_-1.0
     - 0
     - 13.04
     - 0.5092
     - 1.64
     - 27.9
     - 125.7
     - 17.4
   * - ss_edge_ns_13.0_edge_sign_1.0
     - 0
     - 13.07
     - 0.4917
     - 1.466
     - 26.52
     - 124.8
     - 17.4
   * - ss_edge_ns_13.5_edge_sign_-1.0
     - 0
     - 12.99
     - 0.5092
     - 1.64
     - 27.9
     - 125.7
     - 17.4
   * - ss_edge_ns_13.5_edge_sign_1.0
     - 0
     - 13.1
     - 0.4916
     - 1.466
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_2.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5063
     - 1.466
     - 29.73
     - 140.8
     - 17.4
   * - ss_edge_ns_2.0_edge_sign_1.0
     - 0
     - 13
     - 0.4946
     - 1.641
     - 26.52
     - 119.1
     - 17.4
   * - ss_edge_ns_2.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5064
     - 1.466
     - 29.3
     - 141.4
     - 17.4
   * - ss_edge_ns_2.5_edge_sign_1.0
     - 0
     - 13
     - 0.4945
     - 1.64
     - 26.52
     - 119.1
     - 17.4
   * - ss_edge_ns_3.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5064
     - 1.466
     - 29.31
     - 144.7
     - 17.4
   * - ss_edge_ns_3.0_edge_sign_1.0
     - 0
     - 13
     - 0.4944
     - 1.64
     - 26.52
     - 123.7
     - 17.4
   * - ss_edge_ns_3.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5065
     - 1.466
     - 29.1
     - 144.9
     - 17.4
   * - ss_edge_ns_3.5_edge_sign_1.0
     - 0
     - 13
     - 0.4942
     - 1.64
     - 26.52
     - 124.6
     - 17.4
   * - ss_edge_ns_4.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5067
     - 1.466
     - 29.11
     - 145.1
     - 17.4
   * - ss_edge_ns_4.0_edge_sign_1.0
     - 0
     - 13
     - 0.494
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_4.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.507
     - 1.466
     - 29.11
     - 145.1
     - 17.4
   * - ss_edge_ns_4.5_edge_sign_1.0
     - 0
     - 13
     - 0.4939
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_5.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.507
     - 1.466
     - 28.4
     - 144.8
     - 17.4
   * - ss_edge_ns_5.0_edge_sign_1.0
     - 0
     - 13
     - 0.4937
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_5.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5073
     - 1.466
     - 28.23
     - 144.5
     - 17.4
   * - ss_edge_ns_5.5_edge_sign_1.0
     - 0
     - 13
     - 0.4936
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_6.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5074
     - 1.466
     - 28.12
     - 144.2
     - 17.4
   * - ss_edge_ns_6.0_edge_sign_1.0
     - 0
     - 13
     - 0.4933
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_6.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5076
     - 1.466
     - 28.08
     - 143.8
     - 17.4
   * - ss_edge_ns_6.5_edge_sign_1.0
     - 0
     - 13
     - 0.4932
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_7.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5079
     - 1.466
     - 28.16
     - 143.4
     - 17.4
   * - ss_edge_ns_7.0_edge_sign_1.0
     - 0
     - 13
     - 0.4931
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_7.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5081
     - 1.466
     - 27.9
     - 142.8
     - 17.4
   * - ss_edge_ns_7.5_edge_sign_1.0
     - 0
     - 13
     - 0.4928
     - 1.632
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_8.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5082
     - 1.466
     - 27.9
     - 142.1
     - 17.4
   * - ss_edge_ns_8.0_edge_sign_1.0
     - 0
     - 13
     - 0.4927
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_8.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5084
     - 1.466
     - 27.9
     - 141.6
     - 17.4
   * - ss_edge_ns_8.5_edge_sign_1.0
     - 0
     - 13
     - 0.4925
     - 1.642
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_9.0_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5085
     - 1.465
     - 27.9
     - 141.2
     - 17.4
   * - ss_edge_ns_9.0_edge_sign_1.0
     - 0
     - 13
     - 0.4924
     - 1.641
     - 26.52
     - 124.7
     - 17.4
   * - ss_edge_ns_9.5_edge_sign_-1.0
     - 0
     - 13.1
     - 0.5087
     - 1.444
     - 27.9
     - 140.5
     - 17.4
   * - ss_edge_ns_9.5_edge_sign_1.0
     - 0
     - 13
     - 0.4923
     - 1.628
     - 26.52
     - 124.7
     - 17.4
