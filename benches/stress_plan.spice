* device stress, first part: save every terminal of the MOS devices of the project's own cells, as
* listed by ngspice from the netlist that it runs, so extracted cells and renamed devices are covered.
* ngspice lowers the case of a backquoted command, so the project's root comes from a file that the
* deck has echoed, which keeps its case.
.control
listing l > stress_logical.txt
listing e > stress_expanded.txt
set stress_nodes = ( `xargs -a stress_root.txt --replace=root python3 root/measure/stress.py plan --logical stress_logical.txt --expanded stress_expanded.txt --cells bias ota cmfb bootstrap sampler latch --supply vdd --plan stress_plan.json` )
save $stress_nodes
.endc
