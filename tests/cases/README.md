# Test inputs

Every file here is written by the project. None is hand-edited unless the table says so.

| file | origin |
|---|---|
| cosim_search.sp | hand-written deck that drives the search logic through d_cosim (`make cosim-search`) |
| oplog_*.log | hand-written ngspice logs for `tests/test_oplog.py` |
| search_known.sp | hand-written deck with known waveforms for the search bench's parser |
| search_known.dat | written by `ngspice -b search_known.sp` |
| search_known_garbled.dat, search_known_truncated.dat | copies of search_known.dat with one number garbled and with the end cut off |
| search_tt.log, search_sweep.dat | the log and sweep of a search bench run at tt on an earlier revision of the blocks |
| search_sweep_garbled.dat, search_sweep_short.dat | copies of search_sweep.dat with one number garbled and with points left out |
| search_tranop.log | the log of an earlier search bench run whose operating point fell back to ngspice's transient op |
| search_truncated.log | the first 200 lines of search_tt.log |
| trim_temp_cold.dat, trim_temp_hot.dat | the two temperature legs of a trim_temp bench run at tt (`signoff sim signoff/keiro_vref.toml trim_temp --corner tt --samples 0`) |
| flow_run_slow.rpt, flow_run_fast.rpt | cut from the two timing reports of a flow bench run (`bash flow/run.sh`): header, worst setup and hold slack, the first path of each |
| flow_route.json, flow_final.json | keys cut from the route and final metrics of the same run |
| flow_swap_slow.rpt, flow_swap_fast.rpt | hand-written reports with negative slacks, worst setup at fast and worst hold at slow |
| flow_garbled.rpt | copy of flow_run_slow.rpt with the hold slack garbled |
| flow_no_hold.rpt | flow_run_slow.rpt cut before its hold section |
| flow_unconstrained.rpt | flow_swap_slow.rpt with both slacks INF, as OpenSTA prints them for an unconstrained design |
| flow_route_violations.json, flow_route_no_total.json | hand-written route metrics, one with 3 violations and one without the final count |
| logic_params_garbled.txt | hand-written parameter file with a garbled line, for tests/test_logic.py |
| model_passives_tt.dat | the passive sweep of a model_map run at tt (`signoff sim signoff/keiro_vref.toml model_map --corner tt --samples 0`) |
| model_passives_truncated.dat, model_passives_garbled.dat | copies of model_passives_tt.dat cut off in line 61, and with one number garbled |
| model_opamp_tt.log | the op-amp block log of the same run |
| model_opamp_fallback.log | model_opamp_tt.log with a transient-op fallback line added |
| search_start.dat, search_start.log | the first and last rows of the normal-mode start-up run and the head and tail of its log, from a search bench run at ss_cold, mismatch sample 2 (`signoff sim signoff/keiro_vref.toml search --corner ss_cold --samples 8`) |
