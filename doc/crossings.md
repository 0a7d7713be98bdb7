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

The drawn blocks (bitcell, tile, precharge, write_driver, sense_amp, wl_driver) are checked by
DRC and LVS in the run and simulated on their extracted netlists. lumped_cells is never drawn,
and the sequencer is the mapped standard-cell netlist.

## 4. Results

The table gives the worst crossing of each row, from `signoff run crossings/crossings.toml`,
which ended in SIGNOFF PASS. Extracted means that the drawn blocks in the testbench are their
extractions, with lumped_cells and the sequencer as netlists.

| Block | Testbench | Row | Worst crossing | Figure | Limit | Verdict | Netlist |
|---|---|---|---|---|---|---|---|
| bitcell | bitcell_read | bitcell_read | ss_cold | 28.9 uA | at least 15 uA | met | extracted |
| tile | tile_cap | tile_cap | ff_heavy_wires | 9.1 % | at most 10 % | met | extracted |
| precharge | precharge_restore | precharge_restore | ff_hot_low | 0.14 mV | at most 10 mV | met | extracted |
| write_driver | write_fall | write_fall | ss_cold | 1.02 ns | at most 1.25 ns | met | extracted |
| sense_amp | sa_resolve | sa_resolve | ss_cold | 0.42 ns | at most 0.5 ns | met | extracted |
| wl_driver | wl_rise | wl_rise | ss_cold | 190 ps | at most 300 ps | met | extracted |
| column | column | function | all | 0 errors | 0 | met | extracted |
| column | column | read_access | ss_light_wires | 2.66 ns | at most 5 ns | met | extracted |
| column | column | bitline_split | ss_cold | 262 mV | at least 100 mV | met | extracted |
| column | snm | read_snm | ff_heavy_wires | 97 mV | at least 50 mV | met | extracted |
| column | write_margin | write_margin | ss_cold | 353 mV | at least 150 mV | met | extracted |
| sense_amp | sa_offset | sa_offset | ss_cold | 0.75 mV | at most 15 mV | met | extracted |

The precharge restore is read 2.5 ns after pre_b falls, the whole of P0, which is what the
sequencer's timing constraints leave precharge when the column leaves idle.

Every row holds at every crossing. The tightest are the tile's capacitance match with heavy
wires (9.1% against 10%) and the sense amplifier's resolve time when slow and cold (0.42 ns
against 0.5 ns). The write driver, whose bitline carries about 230 fF at 1.08 V against a
200 fF budget, keeps 0.23 ns of margin at ss_cold.

The read static noise margin is lowest with fast devices, heavy wires and 1.32 V (97 mV). The
sense-amplifier offset of nominal devices is within the search's resolution, because no
mismatch is drawn. With slow devices, best-case passives shorten the bitline fall by 7% and
widen the bitline split by 13%, and leave the cell's own figures unchanged.

## 5. All figures

The table gives each row's figure at each crossing.

| Row | Unit | ss_cold | ff_hot_low | ss_light_wires | ff_heavy_wires |
|---|---|---|---|---|---|
| bitcell_read | uA | 28.90 | 45.02 | 28.90 | 75.14 |
| tile_cap | % | 8.74 | 5.90 | 6.11 | 9.12 |
| precharge_restore | mV | 0.084 | 0.138 | 0.017 | 0.125 |
| write_fall | ns | 1.023 | 0.658 | 0.951 | 0.524 |
| sa_resolve | ns | 0.416 | 0.264 | 0.416 | 0.195 |
| wl_rise | ps | 189.7 | 165.4 | 177.5 | 137.5 |
| function | errors | 0 | 0 | 0 | 0 |
| read_access | ns | 2.657 | 2.560 | 2.662 | 2.534 |
| bitline_split | mV | 262.3 | 446.4 | 296.9 | 649.2 |
| read_snm | mV | 245.2 | 109.5 | 245.2 | 97.5 |
| write_margin | mV | 353.4 | 534.3 | 353.4 | 718.6 |
| sa_offset | mV | 0.75 | 0.25 | 0.75 | 0.25 |
