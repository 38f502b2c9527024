# Flow report cases

These are inputs of tests/test_flow.py, cut from one run of `bash flow/run.sh` on this design.

| file | origin |
|---|---|
| route_clean.log | lines of the flow's detailed routing log (5_2_route.log), from the start of detailed routing, the last iteration and the end |
| route_violations.log | route_clean.log edited by hand to end with 3 DRC violations, 2 antenna pins and 1 antenna net |
| drc_three.rpt | the first three entries of a DRC report that OpenROAD's detailed_route wrote after one iteration on the flow's 5_1_grt.odb |
| sta_slow.rpt, sta_fast.rpt | what flow/sta.tcl wrote at each corner |
