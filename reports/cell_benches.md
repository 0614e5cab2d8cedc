# Cell benches

Figures of the decks in benches/cells, run by `make cell-benches` on the netlists that
`signoff extract` writes for the layouts of this tree. The run column names each run's
folder under build/benches/cells. Delays are taken at 50% of the supply, slews from 10% to
90%, the precharge time from the clock's 50% to 90% of the supply on a bitline that starts
at 0 V, and leakage is the static supply current of each cell in its standby state.

| bench | cell | load and state |
|---|---|---|
| predec | rom_predec | A0 toggles with A1 low; each line drives sixteen rom_rowdec inputs |
| rowdec | rom_rowdec | C toggles with A and B high; X drives one rom_wldrv |
| rowdec2 | rom_rowdec2 | B toggles with A high; X drives one rom_wldrv |
| wldrv | rom_wldrv | CLK toggles with X high; WL drives a row of 64 bit cells (sixteen rom_bittile, poly resistance not extracted) |
| precharge | rom_precharge | four bitlines of 64 cells (sixteen rom_bittile), 32, 48, 16 and 32 of them contacted, from 0 V |
| leakage | all seven | inputs low, clock low, precharge off with its bitlines held at 0 V, mux inputs at 0 V with IN0 selected |
| colmux2 | rom_colmux2 | the selected input falls after the precharge; OUT drives the sense node of one rom_sense, each input in its own copy |
| selbuf | rom_selbuf | A toggles; S and SB drive the S0 and S0B lines of eight rom_colmux8 (32 pass gates of 0.42 um each) with the tree inputs at 0 V |
| ctrl | rom_ctrl | CLKB, CLKP and MEN drive 60 fF each and PCS 70 fF. The wake is timed from EN rising in a low phase after a cycle with EN low, the clock edges with EN high, and clkp_after_men from MEN falling to CLKP rising |

| bench | corner | supply | figure | value | run |
|---|---|---|---|---|---|
| predec | tt_27 | 1.2 V | delay_rise_ps | 437.4 | predec_tt_27_1.2V |
| predec | tt_27 | 1.2 V | delay_fall_ps | 455.5 | predec_tt_27_1.2V |
| predec | tt_27 | 1.2 V | delay_ps | 674.6 | predec_tt_27_1.2V |
| predec | ss_85 | 1.14 V | delay_rise_ps | 695.7 | predec_ss_85_1.14V |
| predec | ss_85 | 1.14 V | delay_fall_ps | 688.6 | predec_ss_85_1.14V |
| predec | ss_85 | 1.14 V | delay_ps | 1059 | predec_ss_85_1.14V |
| rowdec | tt_27 | 1.2 V | delay_rise_ps | 247.4 | rowdec_tt_27_1.2V |
| rowdec | tt_27 | 1.2 V | delay_fall_ps | 202.2 | rowdec_tt_27_1.2V |
| rowdec | tt_27 | 1.2 V | delay_ps | 247.4 | rowdec_tt_27_1.2V |
| rowdec | ss_85 | 1.14 V | delay_rise_ps | 416 | rowdec_ss_85_1.14V |
| rowdec | ss_85 | 1.14 V | delay_fall_ps | 312.6 | rowdec_ss_85_1.14V |
| rowdec | ss_85 | 1.14 V | delay_ps | 416 | rowdec_ss_85_1.14V |
| rowdec2 | tt_27 | 1.2 V | delay_rise_ps | 188.9 | rowdec2_tt_27_1.2V |
| rowdec2 | tt_27 | 1.2 V | delay_fall_ps | 184.5 | rowdec2_tt_27_1.2V |
| rowdec2 | tt_27 | 1.2 V | delay_ps | 188.9 | rowdec2_tt_27_1.2V |
| rowdec2 | ss_85 | 1.14 V | delay_rise_ps | 302 | rowdec2_ss_85_1.14V |
| rowdec2 | ss_85 | 1.14 V | delay_fall_ps | 283.9 | rowdec2_ss_85_1.14V |
| rowdec2 | ss_85 | 1.14 V | delay_ps | 302 | rowdec2_ss_85_1.14V |
| wldrv | tt_27 | 1.2 V | delay_rise_ps | 411.6 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | delay_fall_ps | 409.1 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | stage_rise_ps | 284.8 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | stage_fall_ps | 151.5 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | slew_rise_ps | 547.4 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | slew_fall_ps | 480.4 | wldrv_tt_27_1.2V |
| wldrv | ss_85 | 1.14 V | delay_rise_ps | 657.4 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | delay_fall_ps | 620.3 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | stage_rise_ps | 434.2 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | stage_fall_ps | 261 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | slew_rise_ps | 781.8 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | slew_fall_ps | 741 | wldrv_ss_85_1.14V |
| precharge | ss_m40 | 1.14 V | charge_ps | 243 | precharge_ss_m40_1.14V |
| precharge | ss_m40 | 1.14 V | fastest_ps | 149.3 | precharge_ss_m40_1.14V |
| precharge | ss_85 | 1.14 V | charge_ps | 240.6 | precharge_ss_85_1.14V |
| precharge | ss_85 | 1.14 V | fastest_ps | 147.9 | precharge_ss_85_1.14V |
| precharge | tt_27 | 1.2 V | charge_ps | 157.6 | precharge_tt_27_1.2V |
| precharge | tt_27 | 1.2 V | fastest_ps | 100 | precharge_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | predec_na | 29.42 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | rowdec_na | 2.101 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | wldrv_na | 0.01097 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | precharge_na | 97.72 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | rowdec2_na | 2.101 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | selbuf_na | 4.203 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | colmux2_na | 2.443 | leakage_tt_27_1.2V |
| leakage | ff_85 | 1.2 V | predec_na | 3500 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | rowdec_na | 250 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | wldrv_na | 0.03071 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | precharge_na | 9921 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | rowdec2_na | 250.1 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | selbuf_na | 500.2 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | colmux2_na | 247.9 | leakage_ff_85_1.2V |
| sense | tt_27 | 1.2 V | clk_q_rise_ps | 788.7 | sense_tt_27_1.2V |
| sense | tt_27 | 1.2 V | clk_q_fall_ps | 782.6 | sense_tt_27_1.2V |
| sense | tt_27 | 1.2 V | clk_q_ps | 788.7 | sense_tt_27_1.2V |
| sense | tt_27 | 1.2 V | vtrip_mv | 672.1 | sense_tt_27_1.2V |
| sense | ss_85 | 1.14 V | clk_q_rise_ps | 1276 | sense_ss_85_1.14V |
| sense | ss_85 | 1.14 V | clk_q_fall_ps | 1257 | sense_ss_85_1.14V |
| sense | ss_85 | 1.14 V | clk_q_ps | 1276 | sense_ss_85_1.14V |
| sense | ss_85 | 1.14 V | vtrip_mv | 671.9 | sense_ss_85_1.14V |
| sense | ff_m40 | 1.2 V | clk_q_rise_ps | 561.1 | sense_ff_m40_1.2V |
| sense | ff_m40 | 1.2 V | clk_q_fall_ps | 561.8 | sense_ff_m40_1.2V |
| sense | ff_m40 | 1.2 V | clk_q_ps | 561.8 | sense_ff_m40_1.2V |
| sense | ff_m40 | 1.2 V | vtrip_mv | 655.9 | sense_ff_m40_1.2V |
| colmux | tt_27 | 1.2 V | mux_ps | 235 | colmux_tt_27_1.2V |
| colmux | tt_27 | 1.2 V | mux_best_ps | 228.8 | colmux_tt_27_1.2V |
| colmux | ss_85 | 1.14 V | mux_ps | 473.5 | colmux_ss_85_1.14V |
| colmux | ss_85 | 1.14 V | mux_best_ps | 462.3 | colmux_ss_85_1.14V |
| colmux2 | tt_27 | 1.2 V | mux_ps | 46.95 | colmux2_tt_27_1.2V |
| colmux2 | tt_27 | 1.2 V | mux_best_ps | 46.54 | colmux2_tt_27_1.2V |
| colmux2 | ss_85 | 1.14 V | mux_ps | 74.49 | colmux2_ss_85_1.14V |
| colmux2 | ss_85 | 1.14 V | mux_best_ps | 73.8 | colmux2_ss_85_1.14V |
| selbuf | tt_27 | 1.2 V | s_rise_ps | 445 | selbuf_tt_27_1.2V |
| selbuf | tt_27 | 1.2 V | s_fall_ps | 655.7 | selbuf_tt_27_1.2V |
| selbuf | tt_27 | 1.2 V | sb_rise_ps | 285.3 | selbuf_tt_27_1.2V |
| selbuf | tt_27 | 1.2 V | sb_fall_ps | 118.5 | selbuf_tt_27_1.2V |
| selbuf | tt_27 | 1.2 V | delay_ps | 655.7 | selbuf_tt_27_1.2V |
| selbuf | ss_85 | 1.14 V | s_rise_ps | 670.9 | selbuf_ss_85_1.14V |
| selbuf | ss_85 | 1.14 V | s_fall_ps | 1012 | selbuf_ss_85_1.14V |
| selbuf | ss_85 | 1.14 V | sb_rise_ps | 398.5 | selbuf_ss_85_1.14V |
| selbuf | ss_85 | 1.14 V | sb_fall_ps | 187.7 | selbuf_ss_85_1.14V |
| selbuf | ss_85 | 1.14 V | delay_ps | 1012 | selbuf_ss_85_1.14V |
| blocken | tt_27 | 1.2 V | enter_ps | 1057 | blocken_tt_27_1.2V |
| blocken | tt_27 | 1.2 V | bclk_ps | 1572 | blocken_tt_27_1.2V |
| blocken | tt_27 | 1.2 V | pcb_off_ps | 822.1 | blocken_tt_27_1.2V |
| blocken | tt_27 | 1.2 V | pcb_ps | 1586 | blocken_tt_27_1.2V |
| blocken | ss_85 | 1.14 V | enter_ps | 1723 | blocken_ss_85_1.14V |
| blocken | ss_85 | 1.14 V | bclk_ps | 2346 | blocken_ss_85_1.14V |
| blocken | ss_85 | 1.14 V | pcb_off_ps | 1210 | blocken_ss_85_1.14V |
| blocken | ss_85 | 1.14 V | pcb_ps | 2499 | blocken_ss_85_1.14V |
| ctrl | tt_27 | 1.2 V | wake_ps | 1721 | ctrl_tt_27_1.2V |
| ctrl | tt_27 | 1.2 V | clkb_fall_ps | 135.4 | ctrl_tt_27_1.2V |
| ctrl | tt_27 | 1.2 V | clkb_rise_ps | 636.6 | ctrl_tt_27_1.2V |
| ctrl | tt_27 | 1.2 V | clkp_fall_ps | 99.28 | ctrl_tt_27_1.2V |
| ctrl | tt_27 | 1.2 V | clkp_rise_ps | 1906 | ctrl_tt_27_1.2V |
| ctrl | tt_27 | 1.2 V | clkp_after_men_ps | 1139 | ctrl_tt_27_1.2V |
| ctrl | tt_27 | 1.2 V | pcs_fall_ps | 2922 | ctrl_tt_27_1.2V |
| ctrl | ss_85 | 1.14 V | wake_ps | 2690 | ctrl_ss_85_1.14V |
| ctrl | ss_85 | 1.14 V | clkb_fall_ps | 218.2 | ctrl_ss_85_1.14V |
| ctrl | ss_85 | 1.14 V | clkb_rise_ps | 922.3 | ctrl_ss_85_1.14V |
| ctrl | ss_85 | 1.14 V | clkp_fall_ps | 146.1 | ctrl_ss_85_1.14V |
| ctrl | ss_85 | 1.14 V | clkp_rise_ps | 2898 | ctrl_ss_85_1.14V |
| ctrl | ss_85 | 1.14 V | clkp_after_men_ps | 1700 | ctrl_ss_85_1.14V |
| ctrl | ss_85 | 1.14 V | pcs_fall_ps | 4622 | ctrl_ss_85_1.14V |
| ctrl | ff_m40 | 1.2 V | wake_ps | 1260 | ctrl_ff_m40_1.2V |
| ctrl | ff_m40 | 1.2 V | clkb_fall_ps | 97.91 | ctrl_ff_m40_1.2V |
| ctrl | ff_m40 | 1.2 V | clkb_rise_ps | 485 | ctrl_ff_m40_1.2V |
| ctrl | ff_m40 | 1.2 V | clkp_fall_ps | 72.8 | ctrl_ff_m40_1.2V |
| ctrl | ff_m40 | 1.2 V | clkp_rise_ps | 1414 | ctrl_ff_m40_1.2V |
| ctrl | ff_m40 | 1.2 V | clkp_after_men_ps | 852.3 | ctrl_ff_m40_1.2V |
| ctrl | ff_m40 | 1.2 V | pcs_fall_ps | 2126 | ctrl_ff_m40_1.2V |
