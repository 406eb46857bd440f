# Figures not yet met

The one list of the figures this project sets itself (in the request, the issues, the README
and the reports) that it does not meet yet. One row per figure; nothing else in the project may
skip or xfail a test. A row whose `test` column names a pytest id (as `pytest --collect-only -q`
prints it) makes that test a strict xfail: it fails the run as soon as the figure is met, until
the row goes. `-` = no test measures it (say where it is measured). `.ci/run` prints this list
and its row count at the end of every run, and fails if HEAD carries a `v*` tag while it holds a
row. Release 2 and 3 figures enter when their cells do.

| what | target | measured now | where measured | issue / reason | test |
|---|---|---|---|---|---|
| ovgate__icg_tg_4: its ratioed write wins at ff, cold | writes both values at ff_n40C_0v50 (issue 11: ss and ff, cold and hot) | fails to write a 0 into MB (vectors, reports/clock_gates.md) | ff_n40C_0v50 vector run | issue 11: the lvt nfet is 14x a 0.84 um pfet at ff -40 C; even 8 stacked feedback nfets against a 3.36 um writer lose (schematic sweep, cells/latch.py) | tests/test_icg.py::test_ratioed_writes_win_at_ff[ovgate__icg_tg_4-ff_n40C_0v50] |
| ovgate__icg_tg_16: its ratioed write wins at ff, cold | writes both values at ff_n40C_0v50 (issue 11: ss and ff, cold and hot) | fails to write a 0 into MB (vectors, reports/clock_gates.md) | ff_n40C_0v50 vector run | issue 11: the lvt nfet is 14x a 0.84 um pfet at ff -40 C; even 8 stacked feedback nfets against a 3.36 um writer lose (schematic sweep, cells/latch.py) | tests/test_icg.py::test_ratioed_writes_win_at_ff[ovgate__icg_tg_16-ff_n40C_0v50] |
| ovgate__dlx_tg_1: its ratioed write wins at ff, cold | writes both values at ff_n40C_0v50 (issue 11: ss and ff, cold and hot) | fails to write a 0 into MB (vectors, reports/clock_gates.md) | ff_n40C_0v50 vector run | issue 11: the lvt nfet is 14x a 0.84 um pfet at ff -40 C; even 8 stacked feedback nfets against a 3.36 um writer lose (schematic sweep, cells/latch.py) | tests/test_icg.py::test_ratioed_writes_win_at_ff[ovgate__dlx_tg_1-ff_n40C_0v50] |
| ovgate__dlx_tg_4: its ratioed write wins at ff, cold | writes both values at ff_n40C_0v50 (issue 11: ss and ff, cold and hot) | fails to write a 0 into MB (vectors, reports/clock_gates.md) | ff_n40C_0v50 vector run | issue 11: the lvt nfet is 14x a 0.84 um pfet at ff -40 C; even 8 stacked feedback nfets against a 3.36 um writer lose (schematic sweep, cells/latch.py) | tests/test_icg.py::test_ratioed_writes_win_at_ff[ovgate__dlx_tg_4-ff_n40C_0v50] |
| ovgate__icg_tg_4: works at 0.5 V at tt, cold, its period scaled with its own delay | passes the margins bench at tt_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | the gated cycle passes a pulse: GATE's fall, 5 delays before the CLK rise, is not written into MB; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, tt_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__icg_tg_4-tt_n40C_0v50] |
| ovgate__icg_tg_4: works at 0.5 V at ff, cold, its period scaled with its own delay | passes the margins bench at ff_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | the gated cycle passes a pulse: GATE's fall, 5 delays before the CLK rise, is not written into MB; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, ff_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__icg_tg_4-ff_n40C_0v50] |
| ovgate__icg_tg_16: works at 0.5 V at tt, cold, its period scaled with its own delay | passes the margins bench at tt_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | the gated cycle passes a pulse: GATE's fall, 5 delays before the CLK rise, is not written into MB; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, tt_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__icg_tg_16-tt_n40C_0v50] |
| ovgate__icg_tg_16: works at 0.5 V at ff, cold, its period scaled with its own delay | passes the margins bench at ff_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | the gated cycle passes a pulse: GATE's fall, 5 delays before the CLK rise, is not written into MB; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, ff_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__icg_tg_16-ff_n40C_0v50] |
| ovgate__dlx_tg_1: works at 0.5 V at tt, cold, its period scaled with its own delay | passes the margins bench at tt_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | Q is not written to 0 within 5 delays; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, tt_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__dlx_tg_1-tt_n40C_0v50] |
| ovgate__dlx_tg_1: works at 0.5 V at ff, cold, its period scaled with its own delay | passes the margins bench at ff_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | Q is not written to 0 within 5 delays; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, ff_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__dlx_tg_1-ff_n40C_0v50] |
| ovgate__dlx_tg_4: works at 0.5 V at tt, cold, its period scaled with its own delay | passes the margins bench at tt_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | Q is not written to 0 within 5 delays; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, tt_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__dlx_tg_4-tt_n40C_0v50] |
| ovgate__dlx_tg_4: works at 0.5 V at ff, cold, its period scaled with its own delay | passes the margins bench at ff_n40C_0v50 (issue 13: every clock gate and latch at tt, ss and ff, -40 to 100 C) | Q is not written to 0 within 5 delays; works only from about 1.5-1.7 V there (reports/margins.md) | `make margins`, ff_n40C_0v50 | issue 13: the ratioed write of MB high through the TG fights the three stacked lvt feedback nfets, and at -40 C it takes longer than 5 of the gate's own delays; ss -40 C passes (395-423 mV), the lvt nfet's lead over the pfet is largest at ff and tt, cold (cells/latch.py) | tests/test_margins.py::test_works_at_half_a_volt[ovgate__dlx_tg_4-ff_n40C_0v50] |
| ovgate__icg_tg_4: works at 0.5 V over mismatch at tt | mean + 3 sigma of the lowest supply below 0.5 V (issue 13: 50 mismatch samples at tt, the figure a sign-off would use) | 787 mV (mean 208, sigma 193; 1 of 50 samples fails at 0.5 V) (reports/montecarlo.md) | `make montecarlo` (not in CI), tt_mm, 25 C | issue 13: the ratioed writes (tg: MB high against the stacked feedback nfets; jam: the pair's pullups, whose margin is under 2x in length, reports/margins.md) are what mismatch moves | - |
| ovgate__icg_tg_16: works at 0.5 V over mismatch at tt | mean + 3 sigma of the lowest supply below 0.5 V (issue 13: 50 mismatch samples at tt, the figure a sign-off would use) | 1192 mV (mean 241, sigma 317; 3 of 50 samples fail at 0.5 V) (reports/montecarlo.md) | `make montecarlo` (not in CI), tt_mm, 25 C | issue 13: the ratioed writes (tg: MB high against the stacked feedback nfets; jam: the pair's pullups, whose margin is under 2x in length, reports/margins.md) are what mismatch moves | - |
| ovgate__icg_jam_16: works at 0.5 V over mismatch at tt | mean + 3 sigma of the lowest supply below 0.5 V (issue 13: 50 mismatch samples at tt, the figure a sign-off would use) | 513 mV (mean 320, sigma 64) (reports/montecarlo.md) | `make montecarlo` (not in CI), tt_mm, 25 C | issue 13: the ratioed writes (tg: MB high against the stacked feedback nfets; jam: the pair's pullups, whose margin is under 2x in length, reports/margins.md) are what mismatch moves | - |
| ovgate__icg_tg_4: a working Liberty cell at ff_n40C_0v50 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v50, GATE's fall is never written: its setup bracket fails even 54 us before the CLK rise, GCLK pulses with GATE low (vectors); its CLK->GCLK arc, setup/hold of a GATE rise and pulse widths are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v50.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v50-ovgate__icg_tg_4] |
| ovgate__icg_tg_16: a working Liberty cell at ff_n40C_0v50 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v50, GATE's fall is never written: its setup bracket fails even 54 us before the CLK rise, GCLK pulses with GATE low (vectors); its CLK->GCLK arc, setup/hold of a GATE rise and pulse widths are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v50.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v50-ovgate__icg_tg_16] |
| ovgate__dlx_tg_1: a working Liberty cell at ff_n40C_0v50 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v50, a 0 is never written: the D->Q and GATE->Q falls give no edge, so no Q arc; setup of a D fall fails even 54 us before the GATE fall (vectors: Q stays high); setup/hold of a D rise and the GATE pulse width are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v50.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v50-ovgate__dlx_tg_1] |
| ovgate__dlx_tg_4: a working Liberty cell at ff_n40C_0v50 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v50, a 0 is never written: the D->Q and GATE->Q falls give no edge, so no Q arc; setup of a D fall fails even 54 us before the GATE fall (vectors: Q stays high); setup/hold of a D rise and the GATE pulse width are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v50.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v50-ovgate__dlx_tg_4] |
| ovgate__icg_tg_4: a working Liberty cell at ff_n40C_0v55 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v55, GATE's fall is never written: its setup bracket fails even 27 us before the CLK rise, GCLK pulses with GATE low (vectors); its CLK->GCLK arc, setup/hold of a GATE rise and pulse widths are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v55.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v55-ovgate__icg_tg_4] |
| ovgate__icg_tg_16: a working Liberty cell at ff_n40C_0v55 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v55, GATE's fall is never written: its setup bracket fails even 27 us before the CLK rise, GCLK pulses with GATE low (vectors); its CLK->GCLK arc, setup/hold of a GATE rise and pulse widths are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v55.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v55-ovgate__icg_tg_16] |
| ovgate__dlx_tg_1: a working Liberty cell at ff_n40C_0v55 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v55, a 0 is never written: the D->Q and GATE->Q falls give no edge, so no Q arc; setup of a D fall fails even 27 us before the GATE fall (vectors: Q stays high); setup/hold of a D rise and the GATE pulse width are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v55.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v55-ovgate__dlx_tg_1] |
| ovgate__dlx_tg_4: a working Liberty cell at ff_n40C_0v55 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ff_n40C_0v55, a 0 is never written: the D->Q and GATE->Q falls give no edge, so no Q arc; setup of a D fall fails even 27 us before the GATE fall (vectors: Q stays high); setup/hold of a D rise and the GATE pulse width are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ff_n40C_0v55.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ff_n40C_0v55-ovgate__dlx_tg_4] |
| ovgate__icg_tg_4: a working Liberty cell at ss_n40C_1v60 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ss_n40C_1v60, GATE's fall is never written: its setup bracket fails even 3.6 ns before the CLK rise, GCLK pulses with GATE low (vectors); its CLK->GCLK arc, setup/hold of a GATE rise and pulse widths are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ss_n40C_1v60.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ss_n40C_1v60-ovgate__icg_tg_4] |
| ovgate__icg_tg_16: a working Liberty cell at ss_n40C_1v60 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ss_n40C_1v60, GATE's fall is never written: its setup bracket fails even 3.6 ns before the CLK rise, GCLK pulses with GATE low (vectors); its CLK->GCLK arc, setup/hold of a GATE rise and pulse widths are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ss_n40C_1v60.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ss_n40C_1v60-ovgate__icg_tg_16] |
| ovgate__dlx_tg_1: a working Liberty cell at ss_n40C_1v60 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ss_n40C_1v60, a 0 is never written: the D->Q and GATE->Q falls give no edge, so no Q arc; setup of a D fall fails even 3.6 ns before the GATE fall (vectors: Q stays high); setup/hold of a D rise and the GATE pulse width are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ss_n40C_1v60.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ss_n40C_1v60-ovgate__dlx_tg_1] |
| ovgate__dlx_tg_4: a working Liberty cell at ss_n40C_1v60 | every Liberty cell works at every sign-off corner, all its arcs and constraints measured (issue 16) | dont_use at ss_n40C_1v60, a 0 is never written: the D->Q and GATE->Q falls give no edge, so no Q arc; setup of a D fall fails even 3.6 ns before the GATE fall (vectors: Q stays high); setup/hold of a D rise and the GATE pulse width are in the Liberty (reports/corners.md) | `make corners`, lib/ovgate__ss_n40C_1v60.lib | issue 16: the tg latch's ratioed write (issue 11, the rows above) loses at ff cold at 0.5 and 0.55 V, and at ss cold at 1.6 V too | tests/test_corners.py::test_cell_works_at_corner[ss_n40C_1v60-ovgate__dlx_tg_4] |
| latcharray block: timed at every 0.5 V sign-off corner | OpenSTA multi-corner at every 0.5 V sign-off corner (issue 16) | timed at tt_025C_0v50, ss_n40C_0v50, ss_100C_0v50, ff_100C_0v50, ss_n40C_0v45 (setup closes at each, hold met at each); not at ff_n40C_0v50 and ff_n40C_0v55, whose Liberty has no model of the tg cells the array uses (reports/block_latcharray.md) | `python -m ovgate block latcharray` (run by `make`), OpenSTA multi-corner | issue 15 puts every Liberty cell in the array, and the tg clock gates and latches do not work at ff cold (the rows above): a block built of them cannot be signed off there | tests/test_block.py::test_timed_at_every_signoff_corner[latcharray-0v50] |
| Phase 2: a scan-enable clock gate | a clock gate with a scan enable (GATE or SCE held from the CLK-low phase gates CLK), built, signed off, characterized and compared as the Release 2 gates (request, Phase 2 options) | not built: no cell of the registry has a scan enable (`python -m ovgate list`) | - (no cell to measure) | issue 20: Phase 2 not started | - |
| Phase 2: hvt sleep variants | sleep variants of the cells on the kit's hvt devices (request, Phase 2 options) | not built: every cell uses nfet_01v8_lvt and pfet_01v8 (no hvt device, no sleep pin) | - (no cell to measure) | issue 20: Phase 2 not started | - |
| ovgate__dlx_tg_16: the tg transparent latch at drive 16 | the matching transparent latches at drives 4 and 16, beside the clock gates (request, Release 2) | not built: the tg latch is built at drives 1 and 4 (ovgate__dlx_tg_1/4, cells/latch.py) | - (no cell to measure) | issue 20: the latches were built at 1 and 4, the clock gates at 4 and 16 | - |
| ovgate__dlx_jam_16: the jam transparent latch at drive 16 | the matching transparent latches at drives 4 and 16, beside the clock gates (request, Release 2) | not built: the jam latch is built at drives 1 and 4 (ovgate__dlx_jam_1/4, cells/latch.py) | - (no cell to measure) | issue 20: the latches were built at 1 and 4, the clock gates at 4 and 16 | - |
| ovgate__dlx_cfb_16: the cfb transparent latch at drive 16 | the matching transparent latches at drives 4 and 16, beside the clock gates (request, Release 2) | not built: the cfb latch is built at drives 1 and 4 (ovgate__dlx_cfb_1/4, cells/latch.py) | - (no cell to measure) | issue 20: the latches were built at 1 and 4, the clock gates at 4 and 16 | - |
| CI: the committed corner Liberty equals the regenerated one | every committed Liberty file equal to the one regenerated from source on every landing (request, CI) | checked in CI for the two tt files `make` writes (tests/test_liberty.py); the eight other sign-off corner files only `make corners` writes, and CI does not run it (2811 s on 2 cores beside a CI run; README, Run times): they were last shown equal by hand | `make corners` (not in CI), lib/ovgate__<corner>.lib | issue 20: `make corners` does not fit a 60-minute CI on 2 cores beside `make` and `make test` | - |

The list was started empty on 2026-12-16 (issue 9): the one figure then in doubt, `make` from
scratch under 6 minutes on 8 cores, was met (README, Run times).
