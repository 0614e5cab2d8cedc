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
| wldrv | rom_wldrv | CLK toggles with X high; WL drives a row of 64 bit cells (sixteen rom_bittile, poly resistance not extracted) |
| precharge | rom_precharge | four bitlines of 64 cells (sixteen rom_bittile), 32, 48, 16 and 32 of them contacted, from 0 V |
| leakage | all four | inputs low, clock low, precharge off with its bitlines held at 0 V |

| bench | corner | supply | figure | value | run |
|---|---|---|---|---|---|
| predec | tt_27 | 1.2 V | delay_rise_ps | 438.7 | predec_tt_27_1.2V |
| predec | tt_27 | 1.2 V | delay_fall_ps | 456.2 | predec_tt_27_1.2V |
| predec | tt_27 | 1.2 V | delay_ps | 674 | predec_tt_27_1.2V |
| predec | ss_85 | 1.14 V | delay_rise_ps | 698 | predec_ss_85_1.14V |
| predec | ss_85 | 1.14 V | delay_fall_ps | 689.8 | predec_ss_85_1.14V |
| predec | ss_85 | 1.14 V | delay_ps | 1058 | predec_ss_85_1.14V |
| rowdec | tt_27 | 1.2 V | delay_rise_ps | 247.3 | rowdec_tt_27_1.2V |
| rowdec | tt_27 | 1.2 V | delay_fall_ps | 202.2 | rowdec_tt_27_1.2V |
| rowdec | tt_27 | 1.2 V | delay_ps | 247.3 | rowdec_tt_27_1.2V |
| rowdec | ss_85 | 1.14 V | delay_rise_ps | 416 | rowdec_ss_85_1.14V |
| rowdec | ss_85 | 1.14 V | delay_fall_ps | 312.6 | rowdec_ss_85_1.14V |
| rowdec | ss_85 | 1.14 V | delay_ps | 416 | rowdec_ss_85_1.14V |
| wldrv | tt_27 | 1.2 V | delay_rise_ps | 405.4 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | delay_fall_ps | 473.3 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | stage_rise_ps | 284.2 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | stage_fall_ps | 248.4 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | slew_rise_ps | 545.7 | wldrv_tt_27_1.2V |
| wldrv | tt_27 | 1.2 V | slew_fall_ps | 203.5 | wldrv_tt_27_1.2V |
| wldrv | ss_85 | 1.14 V | delay_rise_ps | 646.1 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | delay_fall_ps | 715.1 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | stage_rise_ps | 433.3 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | stage_fall_ps | 400.7 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | slew_rise_ps | 780 | wldrv_ss_85_1.14V |
| wldrv | ss_85 | 1.14 V | slew_fall_ps | 322.4 | wldrv_ss_85_1.14V |
| precharge | ss_m40 | 1.14 V | charge_ps | 243 | precharge_ss_m40_1.14V |
| precharge | ss_m40 | 1.14 V | fastest_ps | 149.3 | precharge_ss_m40_1.14V |
| precharge | ss_85 | 1.14 V | charge_ps | 240.6 | precharge_ss_85_1.14V |
| precharge | ss_85 | 1.14 V | fastest_ps | 147.9 | precharge_ss_85_1.14V |
| precharge | tt_27 | 1.2 V | charge_ps | 157.6 | precharge_tt_27_1.2V |
| precharge | tt_27 | 1.2 V | fastest_ps | 100 | precharge_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | predec_na | 29.42 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | rowdec_na | 2.101 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | wldrv_na | 8.4 | leakage_tt_27_1.2V |
| leakage | tt_27 | 1.2 V | precharge_na | 97.72 | leakage_tt_27_1.2V |
| leakage | ff_85 | 1.2 V | predec_na | 3500 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | rowdec_na | 250 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | wldrv_na | 1000 | leakage_ff_85_1.2V |
| leakage | ff_85 | 1.2 V | precharge_na | 9921 | leakage_ff_85_1.2V |
