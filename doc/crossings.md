# GableColumn corner crossings

## 1. Purpose

The locked corners pair slow devices with cold, worst-case passives at low supply, and fast
devices with hot, best-case passives at high supply. The crossings pull those pairs apart, so a
block that leans on one corner's passives or on its supply shows up. Every block's shortest
testbench and the column testbenches run once at each crossing, with nominal devices and no
mismatch samples. The rows copy the limits of the block configurations and of the
specification.

## 2. Crossings

The four crossings are listed below. The bipolar corner follows the passives, and no block
uses a bipolar device.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_light_wires | ss | 1.08 V | -40 C | bcs |
| ff_heavy_wires | ff | 1.32 V | 105 C | wcs |

## 3. Running

The configuration is `crossings/crossings.toml`, kept out of `signoff/` so that CI does not run
it. It includes no locked file. It is run from the project's root with

    make crossings

which runs `signoff run crossings/crossings.toml` after the sequencer netlist and the layouts are
built. A run takes about 2 minutes on two cores and writes `build/signoff/crossings/`.

The drawn blocks (bitcell, tile, precharge, write_driver, wl_driver) are checked by DRC and LVS
in the run and simulated on their extracted netlists. lumped_cells is never drawn, the sequencer
is the mapped standard-cell netlist, and sense_amp is simulated on its schematic until its
layout is committed. signoff therefore marks every row whose testbench holds sense_amp as held
on the schematic, and such a row fails the run whatever its figure. The verdict below judges the
figure against the limit.

## 4. Results

The table gives the worst crossing of each row, with the netlist of the blocks that the row is
about. Section 5 gives every crossing.

| Block | Testbench | Row | Worst crossing | Figure | Limit | Verdict | Netlist |
|---|---|---|---|---|---|---|---|
| bitcell | bitcell_read | bitcell_read | ss_cold | 28.9 uA | at least 15 uA | met | extracted |
| tile | tile_cap | tile_cap | ff_heavy_wires | 9.1 % | at most 10 % | met | extracted |
| precharge | precharge_restore | precharge_restore | ff_hot_low | 0.14 mV | at most 10 mV | met | extracted |
| write_driver | write_fall | write_fall | ss_cold | 1.33 ns | at most 1.25 ns | missed | extracted, sense_amp schematic |
| wl_driver | wl_rise | wl_rise | ss_cold | 190 ps | at most 300 ps | met | extracted |
| column | column | function | all | 0 errors | 0 | met | extracted, sense_amp schematic |
| column | column | read_access | ss_light_wires | 2.50 ns | at most 5 ns | met | extracted, sense_amp schematic |
| column | column | bitline_split | ss_cold | 260 mV | at least 100 mV | met | extracted, sense_amp schematic |
| bitcell | snm | read_snm | ff_heavy_wires | 97 mV | at least 50 mV | met | extracted, sense_amp schematic |
| bitcell | write_margin | write_margin | ss_cold | 353 mV | at least 150 mV | met | extracted, sense_amp schematic |
| sense_amp | sa_offset | sa_offset | all | 0.25 mV | at most 15 mV | met | schematic |

The write driver misses its row at ss_cold by 0.08 ns, as it does at the locked ss corner
(1.33 ns at -40 C). The bitline now carries about 230 fF at 1.08 V, above its 200 fF budget,
and the drawn gate nets add about 0.2 ns to the schematic's figure. The driver meets the row at
ss_light_wires (1.22 ns), where the bitline wire is lighter. Every other row holds at every
crossing.

The read static noise margin is lowest with fast devices, heavy wires and 1.32 V (97 mV), and
the nominal sense-amplifier offset is the search's resolution, because no mismatch is drawn.
Read access is set by the sequencer's phases, so it moves by only 20 ps over the crossings.

## 5. All figures

The table gives each row's figure at each crossing.

| Row | Unit | ss_cold | ff_hot_low | ss_light_wires | ff_heavy_wires |
|---|---|---|---|---|---|
| bitcell_read | uA | 28.90 | 45.02 | 28.90 | 75.14 |
| tile_cap | % | 8.74 | 5.90 | 6.11 | 9.12 |
| precharge_restore | mV | 0.0013 | 0.138 | 0.0001 | 0.125 |
| write_fall | ns | 1.330 | 0.916 | 1.225 | 0.734 |
| wl_rise | ps | 189.7 | 165.4 | 177.5 | 137.5 |
| function | errors | 0 | 0 | 0 | 0 |
| read_access | ns | 2.501 | 2.493 | 2.505 | 2.488 |
| bitline_split | mV | 259.8 | 447.0 | 297.3 | 647.3 |
| read_snm | mV | 245.2 | 109.5 | 245.2 | 97.5 |
| write_margin | mV | 353.4 | 534.3 | 353.4 | 718.5 |
| sa_offset | mV | 0.25 | 0.25 | 0.25 | 0.25 |
