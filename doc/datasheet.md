# lerwick-span datasheet

lerwick-span is one data bit of a die-to-die link on SKY130 at 1.8 V. A switched-current driver on die A sends ±0.5 mA into a 10 mm package trace, and a regulated-cascode stage on die B terminates the line in its low input resistance. A converter and a limiting amplifier restore a differential signal, and two StrongARM slicers sample it at half rate on a forwarded 1 GHz clock that a trained delay line centres in the eye. The controller span_ctrl trains 16 lanes, and the lane runs at 2 Gb/s, at 1 Gb/s, or idles on its trained codes.

```
 die A (bench clocks)                  package (bench model)                  die B
 words -> tx_ser8 -> tx_drv -> pad -> chan_10mm -> pad -> rx_afe -> rx_sdc2 -> rx_la -> 2x rx_slicer -> rx_deser -> 16 bits
                                      (2 neighbours)      (RGC, replica, SDC1)           (3 stages)      ^
 1 GHz, quadrature --> tx_drv -> pad -> chan_10mm -> pad -> rx_afe -> rx_sdc2 -> rx_acc -> 2x rx_la_stage -> rx_c2c -> rx_dline -> rx_ckbuf
```

Every figure comes from the clean-clone CI run of ddc0371, and this file was written from its values by `benches/datasheet.py`. The receive front end (rx_rgc, its replica and rx_sdc1) is simulated from its extracted layout wherever a bench holds it, and every other block from its schematic. A model figure comes from the link model fitted to block runs at that corner.

## Ports

A lane is tx_lane on die A and rx_lane on die B. rx_core is rx_lane without rx_deser, as the lane bench simulates it. The data and the forwarded clock have supplies of their own.

| Port | Bits | Cells | Function |
|---|---|---|---|
| d[7:0] | 8 | tx_lane | Parallel data into tx_ser8, one byte a 250 MHz cycle at 2 Gb/s. |
| ck1, ck1b | 1 | tx_lane | Serialiser clock pair from die A, 1 GHz at 2 Gb/s. |
| ck2, ck2b | 1 | tx_lane | Serialiser clock pair from die A, 500 MHz at 2 Gb/s. |
| ck4, ck4b | 1 | tx_lane | Serialiser clock pair from die A, 250 MHz at 2 Gb/s. |
| fck, fckb | 1 | tx_lane | Clock pair that die A forwards, in quadrature with the data. |
| tx_en | 1 | tx_lane | Data driver enable, low in idle. |
| clk_en | 1 | tx_lane | Clock driver enable, held high through idle. |
| pad_data | 1 | tx_lane, rx_core, rx_lane | Data pad. It is the driver output on die A and the RGC input on die B. |
| pad_clk | 1 | tx_lane, rx_core, rx_lane | Forwarded-clock pad, 1 GHz at 2 Gb/s and 500 MHz at 1 Gb/s. |
| vdd_data | 1 | tx_lane, rx_core, rx_lane | Supply of the data path, bias_gen and rx_deser (1.8 V). |
| vdd_clk | 1 | tx_lane, rx_core, rx_lane | Supply of the forwarded-clock path (1.8 V). |
| vss | 1 | tx_lane, rx_core, rx_lane | Ground. |
| dly[7:0] | 8 | rx_core, rx_lane | Delay-line code (codes 0 to 127 at 2 Gb/s, 0 to 255 at 1 Gb/s). |
| load | 1 | rx_core, rx_lane | Load strobe of the delay code, which rx_dline retimes onto its own clock. |
| trima[5:0] | 6 | rx_core, rx_lane | Offset trim of slicer A, sign and magnitude. |
| trimb[5:0] | 6 | rx_core, rx_lane | Offset trim of slicer B, sign and magnitude. |
| g[1:0] | 2 | rx_core, rx_lane | Tail-current gain code of the limiting amplifier (la_gain). |
| rx_en | 1 | rx_core, rx_lane | Enables the tails of rx_sdc2 and rx_la, low in idle. |
| cal | 1 | rx_core, rx_lane | Offset calibration. It turns off the middle LA stage so that both inputs of the last stage sit at vdd. |
| qa | 1 | rx_core | Decision of slicer A, into rx_deser. |
| qb | 1 | rx_core | Decision of slicer B, into rx_deser. |
| clk, clkb | 1 | rx_core | Slicer clock pair from rx_ckbuf. Slicer A samples on clk and slicer B on clkb. |
| d[15:0] | 16 | rx_lane | Word out of rx_deser, 16 bits a word clock. |
| wclk | 1 | rx_lane | Word clock out of rx_deser (the controller's rx_clk), 125 MHz at 2 Gb/s. |

span_ctrl serves 16 lanes (parameter LANES). A port marked "a lane" holds one field for each lane, lane 0 in the lowest bits.

| Port | Direction | Bits | Function |
|---|---|---|---|
| clk | in | 1 | Word clock, 125 MHz at 2 Gb/s. It runs the sequencer, the calibration and the registers. |
| clk2x | in | 1 | Twice the word clock, for the 16:8 gearbox. |
| rst_n | in | 1 | Reset, asserted low. |
| tx_data | in | 16 a lane | User words, sent in ACTIVE. Every other state sends PRBS7. |
| tx_byte | out | 8 a lane | Bytes to each lane's tx_ser8, on clk2x. |
| rx_clk | in | 1 a lane | Each lane's word clock from its rx_deser. |
| rx_data | in | 16 a lane | Each lane's word from its rx_deser, on rx_clk. |
| rx_word | out | 16 a lane | Received words on rx_clk, zero outside ACTIVE. |
| dly_code | out | 8 a lane | Delay code of each lane's rx_dline. |
| dly_load | out | 1 a lane | Load strobe of the delay code. |
| half_rate | out | 1 | High in the 1 Gb/s mode. |
| trim_a | out | 6 a lane | Offset trim of slicer A, shared by both rates. |
| trim_b | out | 6 a lane | Offset trim of slicer B, shared by both rates. |
| la_gain | out | 2 a lane | Gain code of the limiting amplifier. |
| tx_en | out | 1 a lane | Driver enable, low in idle. |
| rx_en | out | 1 a lane | Receive amplifier enable, low in idle. |
| cal | out | 1 a lane | Offset calibration of the receive path. |
| clk_en | out | 1 a lane | Forwarded-clock driver enable. |
| cal_fail | out | 1 a lane | Offset calibration failed on this lane. |
| train_fail | out | 1 a lane | The delay search found no error-free code on this lane. |
| reg_addr | in | 8 | Register address. |
| reg_wdata | in | 16 | Register write data. |
| reg_write | in | 1 | Write strobe, one clk cycle. The write takes effect at the next clk edge after it. |
| reg_read | in | 1 | Read strobe, one clk cycle. reg_rdata holds the value from the third clk edge after it. |
| reg_rdata | out | 16 | Register read data. |

## Registers

The register port is synchronous on clk. Every register is 16 bits, and a lane's registers sit at 0x80 + 8 × lane. A code written in IDLE is ignored, because idle freezes every code.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0x00 | control | read, write | `rate_request` [0] (1 Gb/s when set), `idle_request` [1], `retrain` [2] (write only, reads 0) |
| 0x01 | state | read | `state_code` [2:0], `half_rate` [3] |
| 0x02 | calibration failures | read | `cal_fail` [15:0], a bit a lane |
| 0x03 | training failures | read | `train_fail` [15:0], a bit a lane |
| 0x04 | 2 Gb/s codes valid | read | `valid_full` [15:0], a bit a lane |
| 0x05 | 1 Gb/s codes valid | read | `valid_half` [15:0], a bit a lane |
| 0x80 + 8 × lane + 0 | slicer trims | read, write | `trim_a` [5:0], `trim_b` [13:8] |
| 0x80 + 8 × lane + 1 | 2 Gb/s delay code | read, write | `code_full` [7:0], `full_rejected` [14] (set when a write of a code above 127 is refused, cleared by the next write taken and by offset calibration), `valid_full` [15] (a write taken sets it) |
| 0x80 + 8 × lane + 2 | 1 Gb/s delay code | read, write | `code_half` [7:0], `valid_half` [15] (a write sets it) |
| 0x80 + 8 × lane + 3 | LA gain | read, write | `la_gain` [1:0] |
| 0x80 + 8 × lane + 4 | applied delay code | read | `dly_code` [7:0] |
| 0x80 + 8 × lane + 5 | last wake time | read | `wake_cycles` [9:0], in word clocks |
| 0x80 + 8 × lane + 7 | lane status | read | `cal_fail` [0], `train_fail` [1], `tx_en` [2], `rx_en` [3], `cal` [4], `clk_en` [5] |

The state field reads RESET (0), OFFSET_CAL (1), DELAY_TRAIN (2), ACTIVE (3), IDLE (4), WAKE (5), FAIL (6), RATE (7).

## Modes

The controller trains the slicer trims once and a delay code for each rate. After training and after a change of rate it enters ACTIVE only once every lane's delay code has walked to its trained value, so every word in ACTIVE is sampled at the trained code. Idle parks the driver (tx_en) and the tails of rx_sdc2 and rx_la (rx_en) while the forwarded clock keeps running, and every code is frozen. Wake raises both enables and resumes on the frozen codes. The wake time runs from the wake request to the first word after which every word of a 64-word window is error-free.

| Mode | Bit rate | Trained codes | Wake time | Energy | Source |
|---|---|---|---|---|---|
| full | 2 Gb/s | trims and dly_full, trained after reset | | 8.75 pJ/bit data, 13.9 pJ/bit clock | lane bench, extracted layout, tt_025C_1v80 |
| half | 1 Gb/s | trims kept, dly_half trained on the first change to this rate and kept | | 11.6 to 17.5 pJ/bit data, 13.9 to 27.8 pJ/bit clock | estimate from the lane and clockidle benches, tt_025C_1v80 |
| idle | none | every code frozen | | data supply 7.28 mW at ss_n40C_1v71, clock supply not printed by any bench | clockidle bench, extracted layout, ss_n40C_1v71 |
| wake to 2 Gb/s | 2 Gb/s | frozen codes, no retraining | 3 word clocks (wake_full) | as full once words flow | model bench, every corner |
| wake to 1 Gb/s | 1 Gb/s | frozen codes, no retraining | 3 word clocks (wake_half) | as half once words flow | model bench, every corner |

Energy is per bit sent and comes from the separate supplies of the transistor lane at 2 Gb/s (rows energy and clock_energy). rx_deser runs on a supply of its own in its bench and adds 0.884 pJ/bit at tt_025C_1v80. No bench runs the transistor lane at 1 Gb/s, so we bound that rate from the full-rate figures. A part of the power that does not scale with the bit rate costs twice as much per bit at half the rate, and the rest costs the same. The upper bound takes every part as static. For the lower bound of the data path we take as static the current that idle turns off (driver and amplifier tails), which the clockidle bench gives as 6.323 mA active and 4.256 mA idle at ss_n40C_1v71, a share of 33 %, and assume the same share at tt_025C_1v80. Nothing bounds the static part of the clock path, so its lower bound takes it as zero. The idle power of the data supply includes the serialiser, which keeps toggling because the controller sends PRBS7 outside ACTIVE, and the slicers, which keep evaluating on the running clock.

## Area

rx_afe (rx_rgc, rx_rgc_rep and rx_sdc1) is the one block that is drawn. Its area and extracted wiring come from `signoff run signoff/rx_afe.toml` of the same run.

| Block | Area | Extracted wiring |
|---|---|---|
| rx_afe | 13687 µm² | 1080 fF |

span_ctrl goes through the kit's stock OpenROAD flow on sky130hd in the same run (bench `flow`). One lane, span_lane_unit, is hardened once and placed 16 times in the top. Cell counts include tap cells and antenna diodes but no fill cells, and each area is that of the die. The flow, block and top together, took 1868 CPU s and 819 s of wall time on at most 4 threads in that run.

| Block | Cells | Area |
|---|---|---|
| span_lane_unit, one lane | 1965 | 33882 µm² |
| span_ctrl, 16 lanes | 21331 and 16 lanes | 1372800 µm² |

## Results by corner

Each row names the bench that measured it in that run. A mismatch row gives the range over its 16 samples. An empty cell is a corner at which the row is not judged or a figure that was not measured. A short transistor run proves no low error rate, so each error figure gives the count of bits or lanes behind it, and the model's margin is an estimate.

The lane bench runs the data trace between two neighbours that carry their own PRBS7 at 2 Gb/s, and the forwarded clock on the same trace model with both neighbours quiet, terminated at each end. The package must give the clock trace a ground or idle trace on each side. With switching lanes beside it, the slicer clock's edges move, and at the slow corners rx_deser misses bits of slicer B. That case fails, and no bench here runs it.

| Row | Limit | Unit | Source | Bench | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | Basis |
|---|---|---|---|---|---|---|---|---|---|
| prbs_typical | ≤ 0 | bits | extracted layout | lane | 0 |  |  |  | 256 bits a corner |
| prbs_corners | ≤ 0 | bits | extracted layout | lane | 0 | 0 | 0 | 0 | 256 bits a corner |
| prbs_bits | ≥ 254 | bits | extracted layout | lane | 256 | 256 | 256 | 256 |  |
| eye_width | ≥ 0.55 | UI | extracted layout | lane |  | 0.9617 | 0.9618 |  |  |
| eye_height | ≥ 120 | mV | extracted layout | lane |  | 1076 | 619.8 |  |  |
| energy | ≤ 36 | pJ/bit | extracted layout | lane | 8.753 |  |  |  |  |
| clock_energy | reported | pJ/bit | extracted layout | lane | 13.89 |  |  |  |  |
| agreement | ≤ 20 | % | extracted layout | lane | 0.75 | 0.5 | 1.45 | 2.65 |  |
| eye_width_stretch | ≥ 0.65 (stretch) | UI | extracted layout | lane |  | 0.9617 | 0.9618 |  |  |
| rin_low | ≥ 35 | ohm | extracted layout | rin | 44.56 | 54.04 | 49.56 | 37.84 |  |
| rin_high | ≤ 65 | ohm | extracted layout | rin | 46.45 | 57.79 | 52.36 | 39.07 |  |
| deskew_range | ≥ 500 | ps | schematic | deskew | 1197 | 1493 | 1586 | 948.3 |  |
| deskew_step | ≤ 20 | ps | schematic | deskew | 12.43 | 14.45 | 18.97 | 11.72 |  |
| offset_trimmed | ≤ 12 | mV | schematic | offset | 1 to 3 | 1 to 3 | 1 to 3 | 1 to 3 |  |
| offset_untrimmed | reported | mV | schematic | offset | 11.42 |  |  |  |  |
| training | ≤ 0 | lanes | model, fitted on the extracted layout | model | 0 | 0 | 0 | 0 | 16 lanes at both rates |
| wake_full | ≤ 64 | word clocks | model, fitted on the extracted layout | model | 3 | 3 | 3 | 3 |  |
| wake_half | ≤ 64 | word clocks | model, fitted on the extracted layout | model | 3 | 3 | 3 | 3 |  |
| margin | ≥ 0.25 (stretch) | UI | model, fitted on the extracted layout | model | 0.2971 | 0.2771 | 0.3081 | 0.2946 | estimate with 5 ps rms jitter and 1 mV rms noise, at lane 0's trained instants with 3.42 sigma of the clk-to-clkb spacing's mismatch spread (worst of 16 lanes in 99 % of links), half the deskew bench's largest step and 0.05 UI of phase error; at the training conditions only, with no drift of supply or temperature after training (README, Results) |
| logic_failures | ≤ 0 | cases | RTL on the model | logic | 0 |  |  |  | of 17 cases |
| logic_cases | ≥ 8 | cases | RTL on the model | logic | 17 |  |  |  |  |
| logic_reset | ≤ 0 | outputs | RTL on the model | logic | 0 |  |  |  |  |
| flow_routing | ≤ 0 | violations | flow | flow | 0 |  |  |  |  |
| flow_setup | ≥ 0 | ns | flow | flow | 0.037 |  |  |  |  |
| flow_hold | ≥ 0 | ns | flow | flow | 0.043 |  |  |  |  |
| flow_derate | ≥ 5 | % | flow | flow | 5 |  |  |  |  |
| logic_active_errors | ≤ 0 | words | RTL on the model | logic | 0 |  |  |  |  |
| lane_settled | ≤ 30 (stretch) | ns | extracted layout | lane | 11.85 | 12.48 | 12.43 | 9.27 |  |
| sampling_error_a | ≥ -0.05 and ≤ 0.05 | UI | extracted layout | lane | 0.0098 | 0.0155 | -0.0201 | 0.0145 | slicer clocks timed on the lane's clock-only deck at a 5 ps step cap, eye centre from the lane deck (design notes) |
| sampling_error_b | ≥ -0.05 and ≤ 0.05 | UI | extracted layout | lane | 0.0117 | 0.028 | 0.0401 | -0.003 | slicer clocks timed on the lane's clock-only deck at a 5 ps step cap, eye centre from the lane deck (design notes) |
| phase_agreement | ≤ 0.05 | UI | extracted layout | lane | 0.0223 | 0.0145 | 0.0286 | 0.0159 | slicer clocks timed on the lane's clock-only deck at a 5 ps step cap, eye centre from the lane deck (design notes) |
| clk_rise_scatter | reported | ps | extracted layout | lane | 0.046 | 0.068 | 0.047 | 0.1 |  |
| clk_fall_scatter | reported | ps | extracted layout | lane | 0.086 | 0.181 | 0.05 | 0.158 |  |
| clkb_rise_scatter | reported | ps | extracted layout | lane | 0.087 | 0.183 | 0.049 | 0.158 |  |
| clkb_fall_scatter | reported | ps | extracted layout | lane | 0.045 | 0.067 | 0.047 | 0.101 |  |
| lane_cpu | ≤ 1200 (stretch) | s | extracted layout | lane | 766 | 707 | 757 | 865 |  |
| deser_errors | ≤ 0 | bits | schematic | deser | 0 | 0 | 0 | 0 | 96 bits a corner |
| deser_bits | ≥ 80 | bits | schematic | deser | 96 | 96 | 96 | 96 |  |
| idle_clock | ≥ 20 | edges | extracted layout | clockidle |  |  | 20 |  |  |
| idle_clock_pulse | ≥ 250 | ps | extracted layout | clockidle |  |  | 474 |  |  |
| rgc_headroom | ≥ 150 | mV | extracted layout | rin | 398.7 | 210.1 | 434.5 | 542.2 |  |
| rin_signal_low | ≥ 35 | ohm | extracted layout | rin | 43.89 | 53.98 | 48.27 | 37.24 |  |
| rin_signal_high | ≤ 65 | ohm | extracted layout | rin | 48.71 | 60.55 | 62.5 | 40.78 |  |
| tx_peak_current | ≤ 0.65 | mA | schematic | tx_drv | 0.5791 | 0.5724 | 0.4756 | 0.6252 |  |
| rx_eye_width | ≥ 0.55 | UI | extracted layout | rxpath |  | 0.9911 | 0.9682 |  |  |
| rx_eye_height | reported | mV | extracted layout | rxpath |  | 1167 | 664.6 |  |  |
| deskew_range_full | ≥ 1.8 | UI | schematic | deskew | 2.394 | 2.987 | 3.173 | 1.897 |  |
| deskew_range_half | ≥ 1.8 | UI | schematic | deskew | 2.403 | 2.998 | 3.182 | 1.907 |  |
| deskew_monotonic | ≥ 0 | ps | schematic | deskew | 6.054 | 8.903 | 8.826 | 3.091 |  |
| deskew_min_pulse | ≥ 250 | ps | schematic | deskew | 416.6 | 369.7 | 348.1 | 407.3 |  |
| trim_range | ≥ 4 | sigma | schematic | offset |  | 4.786 to 5.357 | 4.214 to 4.929 |  |  |
| trim_sigma | ≤ 14 | mV | schematic | offset |  | 11.52 | 10.66 |  |  |
| trim_range_tt_ff | ≥ 72 | mV | schematic | offset | 81 to 91 |  |  | 97 to 107 |  |
| trim_sigma_tt_ff | ≤ 18 | mV | schematic | offset | 11.42 |  |  | 11.97 |  |
| offset_settled | ≤ 0 | decisions | schematic | offset | 0 to 0 | 0 to 0 | 0 to 0 | 0 to 0 |  |
| trim_step | ≥ 1 and ≤ 4 | mV | schematic | offset | 2.645 to 2.968 | 2.161 to 2.452 | 2 to 2.258 | 3.258 to 3.677 |  |
| la_cal_tail | ≤ 1 | uA | extracted layout | la_stage | 0.0009829 | 0.02284 | 6.532e-05 | 0.0002295 |  |
| bias_startup | ≤ 20 | us | schematic | bias_startup | 10.16 | 10.2 | 10.18 | 10.12 |  |
| bias_current | ≥ 12 | uA | schematic | bias_startup | 26.57 | 26.92 | 17.28 | 27.47 |  |
| creg_rejection | ≥ 14 | dB | schematic | creg | 22.24 | 21.57 | 20.84 | 22.1 |  |
| creg_step | ≤ 0.3 | ps/mV/ns | schematic | creg | 0.1945 | 0.1498 | 0.2538 | 0.1936 |  |
| creg_settle | ≤ 300 | ns | schematic | creg |  | 152.2 | 201.5 |  |  |
| creg_drift | ≥ -3 and ≤ 3 | % | schematic | creg |  | -0.2991 | -0.2991 |  |  |
| creg_quiescent | ≤ 200 | uA | schematic | creg | 81.66 | 84.75 | 51.2 | 83.13 |  |
| clock_duty (pending) | ≤ 25 | ps | extracted layout | clock_duty |  | 8.43 to 68.08 | 0.5825 to 62.01 |  |  |
| wake_settle | ≤ 512 | ns | model, fitted on the extracted layout | model |  | 5.7 | 4.9 |  |  |
| model_pulse | ≤ 10 | % | model, fitted on the extracted layout | model | 1.73 | 1.41 | 1.95 | 1.76 |  |
| model_eye_width_1e12 | reported | UI | model, fitted on the extracted layout | model | 0.838 | 0.826 | 0.818 | 0.848 |  |
| model_sampling_instant_a | reported | ps | model, fitted on the extracted layout | model | 57.67 | 83.87 | 62.18 | 39.07 |  |
| model_sampling_instant_b | reported | ps | model, fitted on the extracted layout | model | 57.03 | 83.74 | 62.34 | 39.2 |  |
| slicer_sampling_instant | reported | ps | schematic | slicer_aperture | 52.03 | 77.52 | 58.16 | 34.86 |  |
| slicer_aperture | reported | ps | schematic | slicer_aperture | 33.73 | 56.62 | 34.8 | 22.06 |  |

## Not run or not met

These items stand in `signoff/pending` with their full reasons. A row among them is still printed above with its best figure.

| Item | Status |
|---|---|
| `lane:spec:clock_duty` | unmet after three attempts |
| `datasheet_idle_clock` | not measured |
| `review_crossed_dies` | not built yet |
| `deskew_cpu` | over budget |
| `ci_cpu_budget` | over budget |
| `review_clock_supply` | not built yet |
| `review_duty_correction` | not built yet |
| `clockidle_step_cap` | not built yet |
