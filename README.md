# lodwell-bias-pump

lodwell-bias-pump is a regulated negative well-bias generator for SKY130. It
holds the isolated p-well under the packet-buffer SRAM of a network switch chip
at -1.20 V from a 1.8 V supply, so that reverse body bias cuts the SRAM's
retention leakage. The rail sits beside a SerDes, so low ripple is the main
concern.

The pump is the hybrid pumping circuit of Tsukikawa et al. ("An Efficient
Back-Bias Generator with Hybrid Pumping Circuit for 1.5-V DRAM's", Section
III). A PMOS clamp and an NMOS pass device, both gate-boosted by their own MIM
coupling capacitors, take the pump node to -vcc with no threshold loss. Both
are 5 V (g5v0d10v5) devices, and the pass device sits in a p-well at vbb inside
deep n-well. A level detector compares the well with a divided bench reference
once per clock period, with a clocked latch after a 1 uA preamplifier, and
gates the 50 MHz clock whole periods at a time, so the loop regulates in skip
mode.

```
   vref   ibias           en   pd   clk
    |       |              |    |    |
 +--+-------+--+  bias_p  +-+----+----+---------------------+
 | level       |<---------+ bias_mirror                      |
 | detector    |          +--------------------------------+ |
 | divider,    | pump_req | clock_driver                    |
 | preamp,     +--------->| latch, clock gate, phases,      |
 | clocked     | clk_buf  | drivers                         |
 | latch, park |<---------+                                 |
 +------+------+          +--+-----------+-----------+------+
        |                 phi_clamp   phi_pump    phi_pass
        |                 +--+-----------+-----------+------+
 vbb ---+-----------------+ pump_stage (5 V devices, DNW)    |
  |                       +----------------------------------+
 100 pF MIM well + leakage sink (testbench)
```

## Results

The extracted figures come from `signoff run signoff/bias_pump.toml`, the run
that CI makes, with vbb_core extracted from its layout (Magic, capacitance
only) and the clock driver and mirror as schematics with estimated wire loads.
The schematic figures come from `signoff sim sweeps/schematic.toml` over the
same benches with `--samples 0`, where all four leaves are schematics. The
model figures come from the model bench of the same sign-off run, which fits
the model (`biaspump/model.py`) at each corner to the
extracted core's pump, loop and detector benches. Worst is over the five
corners (tt, ss_cold, ff_hot, sf_cold, fs_cold) and the loads of the row.

| Row of the specification | Limit | Extracted, worst (where) | Schematic, worst (where) | Model, worst (where) | Bench | Status |
|---|---|---|---|---|---|---|
| Unregulated \|Vbb\|/Vcc, no load, 1.62 V | at least 0.90 | 0.919 (ff_hot, 85 C) | 0.928 (ff_hot, 85 C) | not modelled | unregulated | met |
| Mean Vbb, 0 to 25 uA, untrimmed | -1.20 V +- 80 mV | -1.2044 V (ss_cold, 0 uA) | -1.1967 V (ff_hot, 25 uA) | -1.1942 V (ff_hot, 25 uA) | regulation | met |
| Mean Vbb with 3-sigma detector mismatch, 12 samples | -1.20 V +- 80 mV | -1.2575 V (ss_cold, 0 uA) | make mismatch, 100 samples: -1.2544 V (ss_cold, 0 uA) | not modelled | regulation | met |
| Mean Vbb at 10 uA, typical alone | -1.20 V +- 80 mV | -1.2021 V | -1.1982 V | -1.1980 V | regulation | met |
| Ripple at 20 uA | at most 60 mV | 34.2 mV (ff_hot) | 32.9 mV (ff_hot) | 27.9 mV (tt) | regulation | met |
| Limit cycle at 0 and 25 uA | at most 60 mV | 35.3 mV (ff_hot, 25 uA) | 31.8 mV (ff_hot, 25 uA) | 33.2 mV (ff_hot, 25 uA) | regulation | met |
| Start-up into 100 pF and 10 uA, to 5% | at most 6 us | 1.59 us (sf_cold) | 1.45 us (sf_cold) | not modelled | startup | met |
| Supply power at 10 uA, 1.8 V, 27 C | at most 150 uW | 139.6 uW | 135.2 uW | not modelled | regulation | met |
| Stretch: output over supply power at 20 uA, tt | at least 40% | 12.8% | 13.1% | not modelled | regulation | missed (stretch) |
| Model ripple against transistors at 20 uA, tt | within 25% | 26.9 mV (transistors) | | 27.9 mV, 3.4% | model | met |
| Comparator noise contribution to ripple (estimate from .noise) | none | 5.1 mV (4.4 mV at tt) | the same copy | not modelled | noise | printed |

| Project row | Limit | Extracted, worst (where) | Schematic, worst (where) | Bench | Status |
|---|---|---|---|---|---|
| vbb at the end of start-up | -1.28 to -1.12 V | -1.1706 V (ss_cold) | -1.1726 V (ss_cold) | startup | met |
| Peak of vbb - N3, from vbb = 0 and -1.20 V | at most 0.5 V | 0.192 V (ff_hot, 0 V) | 0.230 V (ss_cold, 0 V) | pump | met |
| Peak of N3 above the clamp well | at most 0.5 V | 0.372 V (ff_hot, 0 V) | 0.384 V (ff_hot, 0 V) | pump | met |
| Largest voltage across the 5 V pump driver pair | at most 5.5 V | 2.27 V (ff_hot) | 2.30 V (ff_hot) | pump | met |
| Falling trip point against -1.20 V | within 10 mV | -4.2 mV (ss_cold) | -3.7 mV (ss_cold) | detector | met |
| vref current while regulating | at most 1.5 uA | 1.18 uA (ff_hot) | 1.18 uA (ff_hot) | detector | met |
| Parked vbb, clock running and stopped | within 50 mV | 0.007 mV | 0.011 mV | park | met |
| vref current while parked | at most 10 nA | 0.56 nA (ff_hot) | 0.0008 nA | park | met |
| Request with ibias open | within 100 mV of ground | 0.0012 mV | 0.0014 mV | failsafe | met |
| Least dead time | at least 0.5 ns | 0.82 ns (ff_hot) | the same schematic | clock | met |
| Runt high phase swallowed | 1 | 1 | the same schematic | clock | met |
| Longer half period | at most 10 ns | 9.15 ns (ss_cold) | the same schematic | clock | met |
| Threshold crossing to next stroke, worst of 8 phases | at most 40 ns | 38.1 ns (ss_cold) | 34.5 ns (sf_cold) | loop | met |
| Comparator tail current | 1.5 to 3 uA | 1.94 uA (sf_cold) | the same schematic | mirror | met |
| Model mean at 0 and 25 uA | -1.28 to -1.12 V | | | -1.1942 V (ff_hot, 25 uA) | model | met |
| Model ripple at 0 and 25 uA | at most 60 mV | | | 33.2 mV (ff_hot, 25 uA) | model | met |
| Model load capacity, q(V_L)/T less the divider | at least 30 uA | | | 37.7 uA (sf_cold) | model | met |

The drawn core (`signoff run signoff/vbb_core.toml`) passes DRC in both decks
and LVS with 107 devices and 11 ports, and its own row, the falling trip point
of the core alone, reads -0.9, -3.1 and +1.5 mV at tt, ss_cold and ff_hot.
Its area is 65,599 um2 and its extracted wiring 3,560 fF.

![vbb_core layout](doc/vbb_core_layout.png)

The runs at the range crossings are in the sweep notes (doc/).
What is not met or not built yet is listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc | supply | 1.62 to 1.98 V |
| vss | supply | ground and p-substrate |
| vbb | output | well bias, -1.20 V, into 100 pF of MIM and 0 to 25 uA of leakage; tied to ground while parked |
| vref | input | 1.20 V reference, 1 uA drawn while regulating |
| ibias | input | 1 uA drawn out of the pin |
| clk | input | 50 MHz, 50% duty, 0 to vcc |
| en | input | high to regulate; low parks the generator |
| pd | input | high to power down, overrides en |

## Use

The project needs the `signoff` command of this machine, with ngspice,
xschem, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. `signoff`
is the project's sign-off: only a run whose last line reads SIGNOFF PASS is
signed off. Rows that are not met yet are listed with their reasons in
`signoff/pending`, and a run with such rows ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make netlists` | the leaf netlists for simulation, with their wire-load estimates |
| `make lvs-netlist` | the netlist of vbb_core for LVS, without estimates; fails on anything but kit devices |
| `make layout` | vbb_core drawn by Magic from `layout/vbb_core.tcl` into build/layout |
| `make sim` | the whole generator at typical and 10 uA, on the extracted core |
| `make check` | the Python tests, then `signoff run` on each configuration in `signoff/` (what CI runs) |
| `make crossings` | each block's bench at the range crossings, and the 20 uA ripple at 1.98 V (recorded, outside CI) |
| `make mismatch` | 100 mismatch samples of the regulation bench (recorded, outside CI) |
| `make plots` | the tt start-up and regulation runs, the datasheet's PNG files from them, and the layout picture |
| `make characteristics` | the datasheet's electrical-characteristics table from the last `make check` |
| `make spectra` | the model fitted at the five corners, swept over 0 to 25 uA: spur table and the model plots (recorded, outside CI) |
| `make power` | the regulation bench with one vcc source per leaf, supply power by block at tt and 0, 10 and 20 uA (recorded, outside CI) |

`signoff/bias_pump.toml` judges every row with vbb_core extracted from its
layout and the clock driver and mirror as schematics. `signoff/vbb_core.toml`
holds the core's DRC, LVS and its own row. `sweeps/schematic.toml` is the same
set of benches with all four leaves as schematics, for work on the leaves
(`signoff sim sweeps/schematic.toml BENCH --corner tt`).

Python 3 with numpy, scipy and pytest is needed (`pip install -e '.[test]'`), and matplotlib for `make plots`. Every package that the specification names is served, so nothing stands in for one. The raw-file reader is the project's own short numpy reader.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| layout/ | the Magic script that draws vbb_core |
| spice/ | hand-written levels above the leaves (`vbb_core`, `vbb_generator`) |
| benches/ | ngspice testbenches |
| biaspump/ | ripple, spur and start-up measurement, the model and its bench (Python) |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| sweeps/ | configurations and table scripts for the recorded sweeps and the datasheet |
| tests/ | pytest; `cases/` holds inputs made here |
| doc/ | datasheet, design review, design failures, sweep tables, plots and their generators |
| tests/faults/ | planted faults, each a patch applied to a copy |
