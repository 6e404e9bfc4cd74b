{#- ---------------------------------------------------------------------------
    cost.spice.j2   cost of a bench run, for make costs
    --------------------------------------------------------------------------- -#}
* cost of the run: ngspice's counters (time points, iterations, equations)
* into rusage.txt, and the CPU time of this ngspice process, which ngspice's
* own timers do not give (they read the wall clock)
rusage all > rusage.txt
shell python3 $ROOT/benches/cpu.py
