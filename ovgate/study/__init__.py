"""The keeper study (issue 4): conventional vs contention-free keeper on the 8-input domino NOR.

variants  the study's layouts: the two library cells and the planted-fault variants, drawn
          and extracted into build/
netinfo   which device and node of an extracted netlist is the keeper, the pull-down, D
bench     one ngspice deck per corner: every experiment of the study in one transient + op
analyze   margins, overlap, delay, energy, leakage and vector checks from the waveforms
report    plots into build/study/ and reports/keeper_study.md
run       `python -m ovgate study`: all of it, one session per corner in parallel
"""
