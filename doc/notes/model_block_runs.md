# Block runs for the loop model

The loop model takes its parameters from transistor-level runs of the blocks at the corner it
simulates. `python3 -m model.blocks` makes these runs as a command bench of signoff. It composes
five decks under `model/` with the corner's header and cell netlist, runs each in ngspice on one
thread in the bench's folder, reads what they print or write, and prints every parameter as
`name = value` in SI units. The whole set, waveforms included, is also left in `blocks.json` in
the same folder, and the model can call `model.blocks.characterise(folder, header, netlist)` to
get it as a dictionary.

## Composing a deck

`model.deck.compose` reads a deck, inlines its `.include` files (paths relative to the including
file, `$ROOT` replaced by the project's root) and puts the header and the cell netlist right after
the title line. An included file is dropped when every subcircuit it defines is already in the cell
netlist, not counting helpers that the file only uses itself. That is how a leaf cell's schematic
gives way to the netlist signoff supplies, while a level above (ota1, integrator1, sdm) is kept.
The helper rule is needed because the ota1_core schematic defines its series resistor segments
(ota1_r8 and the like) as subcircuits, and Magic's extraction flattens them away. A missing include
or a subcircuit defined twice stops the run. The same function composes `bench/sdm_dc.sp`.

## Runs

| Deck | Circuit | Parameters |
|---|---|---|
| `passives.sp` | integrator1_rc and integrator2_rc driven at their ports, DC for the resistors and the T network, 100 kHz for the capacitors | `rin_ohm`, `rd1_ohm`, `r2_ohm`, `rd2_ohm`, `rarm_ohm` (one T-network arm), `rshunt_ohm`, `c1_f`, `c2_f`, and from them `rin_noise_a_rthz` and the like |
| `resistor_noise.sp` | each network with every port at 0 V, `.noise` and AC at 1 kHz into its held summing node | the network's noise against 4kT times its conductance there (`net1_noise_ratio`, `net2_noise_ratio`) |
| `ota_integrator.sp` | integrator1 loaded by integrator2's input resistors, integrator2 loaded by the T-network arms and the comparator's input pair, both fed through 1k and with their DAC resistors driven through 2k as while phi is high | `ota1_a0`, `ota1_ugb_hz`, `ota1_out_high_v`, `ota1_out_low_v`, `ota1_noise_v_rthz`, `ota1_noise_1khz_v_rthz`, and the same for ota2 |
| `comparator_delay.sp` | comparator with +1 mV and -1 mV in turn through 1k, q and qb loaded by both DACs, the bit lines' 10 fF and the level shifter's 5 fF | `comparator_delay_s` |
| `dac_pulse.sp` | comparator, both DACs, each into its own integrator loaded as in the modulator, bits 1 0 0 1 1 0 1 0 0 at zero input | `dac1_q11_c`, `dac1_q10_c`, `dac1_q00_c`, `dac1_q01_c`, `dac1_vs11_v`, `dac1_vs00_v`, and the same for dac2 |

## The networks at their ports

The integrators' passives are leaf cells of their own, integrator1_rc (Rin, Rd1, C1 and the T
network) and integrator2_rc (R2, Rd2 and C2), and integrator1 and integrator2 are levels above
that put ota1 or ota2 beside them. The passives run instances both cells through signoff's cell
netlist and reads nothing from their instance lines, so it sees whatever signoff simulates for
them, a schematic today and an extraction once they are drawn. Every port that a measurement
does not use sits at 0 V, and the summing nodes are held by 0 V sources whose currents are read.

- **Rin, Rd1, R2 and Rd2.** 1 V at the input or DAC port of both sides, and each value is 1 V
  over the current that reaches its held summing node. Resistors and the T network carry no
  other current, because all their other ends sit at 0 V too.
- **T network.** It is measured as a differential two-port, because driving resp alone lets the
  shunt's common-mode path take most of the current (about 3.8 MΩ instead of 48.5 MΩ). With resp
  and resn at ±0.5 V and both summing nodes held, the transfer resistance is the 1 V difference
  over the difference of the two summing-node currents (48.44 MΩ at tt). With sn and sp at
  ±0.5 V and resp and resn at 0 V, the load is the 1 V difference over the difference of the
  currents drawn (1.0195 MΩ at tt). The input and DAC ports are left open in that second run, so
  that only the T network loads the summing nodes. With equal arms a and half the shunt h, the
  transfer is 2a + a²/h and the load a + ah/(a + h), so a is the transfer and the load in
  parallel, and h follows from the load. A figure that is not positive, or a load that leaves no
  positive shunt (for example the two figures swapped), stops the run.
- **C1 and C2.** 1 V of AC at 100 kHz on both outputs, and each value is the current at the held
  summing node over ωV. The outputs' own loads to vss (the wire estimate today, the bottom plates
  once drawn) do not reach that current, and no resistor carries any AC current, because both its
  ends are held.

Each element is measured on both sides, and the run stops when the two differ by more than 1 %,
because the model takes one value for both. The model gets their mean.

The noise figures are the thermal current of each measured value, sqrt(4kT/R) at the corner's
temperature. The earlier run read them from `.noise` on each resistor alone, and they were that
current within a few parts per million at every corner (CI on commit a5917cd), so the two are the same.
Because the model now takes them from the values, `resistor_noise.sp` checks that the networks
make that noise at their ports. Each network's short-circuit noise current at its summing node
(every other port at 0 V) must lie within 2 % of the thermal noise of its own conductance there,
measured in the same deck. It reads 1.0000 at every corner in the model bench runs of commit
61a5478 (`net1_noise_ratio` and `net2_noise_ratio` in each run's `figures.json`). A network
whose resistors make no noise fails this, as the unit test with noiseless input resistors shows.

At every corner the port run reads every value of the instance-length run of CI on commit
a5917cd to within 5 parts per million:

| Parameter | Instance lengths (a5917cd) tt / ss_cold / ff_hot | At the ports (61a5478) tt / ss_cold / ff_hot |
|---|---|---|
| Rin and R2, Ω | 399,368 / 434,206 / 360,742 | 399,368 / 434,206 / 360,742 |
| Rd1, Ω | 278,323 / 302,605 / 251,403 | 278,323 / 302,605 / 251,403 |
| Rd2, Ω | 775,048 / 842,649 / 700,093 | 775,048 / 842,649 / 700,093 |
| T-network arm, Ω | 998,443 / 1,085,530 / 901,884 | 998,447 / 1,085,530 / 901,884 |
| T-network shunt, Ω | 42,930 / 46,683 / 38,772.9 | 42,930.3 / 46,683.3 / 38,772.8 |
| C1, pF | 7.80252 / 8.75280 / 6.90204 | 7.80250 / 8.75280 / 6.90204 |
| C2, pF | 5.00000 / 5.61744 / 4.41624 | 5.00000 / 5.61745 / 4.41624 |

The port figures come from the model bench run on commit 61a5478 at each corner
(`signoff sim -j 1 --out build/model-CORNER signoff/rto_sdm.toml model --corner CORNER`). The
resistors hold 1 V here against 0.1 V before, and res_high_po reads the same to the last printed
digit, so its voltage coefficient does not show at this drive. The arm and shunt differ in the
sixth digit because they are solved from two figures printed to six digits, and C1 and C2 in
the last digit because the earlier run printed one plate to six digits and multiplied it by four.

With these figures the model, fed the same OTA, comparator and DAC figures, gives the same SNDR
at ss_cold and ff_hot and 1.4 dB less at tt, where its single record flips at a step in C1
(design note on the model's SNDR at tt after the port measurement). The agreement bench gives
0.0061, 0.0000 and 0.0122 % FS at tt, ss_cold and ff_hot with the circuit and model of commit
61a5478, the same as CI on commit a5917cd, with the same transistor and model means.

A few figures need a word on how they are taken.

- **OTA gain.** The gain is the ratio of the output difference to the summing-node difference
  (sp - sn) in an AC run with the input driven. The operating point is the symmetric DC one, as
  in the loop benches, and the run stops unless both outputs sit within 50 mV of vcm and their
  difference is under 10 mV. A0 is the ratio at 10 mHz. Above the OTA's bandwidth the ratio
  does not fall through 1. It levels out near -C1/(C1 + Cload) (-0.96 at tt), because C1
  couples the summing node straight to the output. We therefore give the unity-gain frequency of
  a single-pole fit, A0 times the -3 dB frequency. At tt, f·|A| at 100 kHz agrees with it within
  1 %, and at 1 MHz the second pole has taken the ratio 15 % below the fit.
- **Output limits.** The inputs step to ±0.4 V a side for 12 µs and then reverse for 24 µs, so
  each output runs from one limit to the other. (The first cut gave 6 µs and 12 µs, which an
  amplifier with a third of the normal slew rate could not cross at ss_cold; see the design note
  on the diode-load fault.) A limit is the level where the output, once past
  the 0.1 V band around its resting level, first moves at less than a tenth of its linear rate
  over 100 ns. The worse of the two sides is given. These are the levels where the output stops,
  not where the OTA's gain starts to fall, which happens well before.
- **OTA noise.** `.noise` at the integrator's output keeps each device's share. The OTA's own
  devices (everything under the OTA instance, its own resistors included) are added and divided
  by the noise gain A/(1 - Aβ), with β the ratio of summing-node to output difference when a
  current is injected at the outputs and the inputs are quiet. The band figure is the root of
  the mean power from 20 Hz to 10 kHz. A scratch deck at tt (not committed) ran ota1 alone with
  its inputs from an ideal source and gave 451, 48.2 and 28.9 nV/√Hz at 10 Hz, 1 kHz and 10 kHz,
  the same as the figures from the integrator to 0.3 %.
- **Network noise.** Each network's short-circuit noise current at its summing node is read
  through the 0 V source that holds it and a 1 V/A transresistance, and the same source carries
  the AC drive that gives the conductance there. When each resistor was still run alone, its
  noise at 20 Hz at tt (a scratch copy) was the same as at 1 kHz, so the resistors' noise is
  white in the band.
- **Comparator delay.** From clk rising through vdd/2 to the later of q and qb crossing vdd/2, in
  the three decisions (+1 mV, -1 mV, +1 mV) that follow a first one from the operating point,
  worst of them.
- **Pulse areas.** As in dac_isi, each area is the charge of the difference of the two DAC line
  currents from one clk edge to the next, averaged over the periods of each pair of bits. The
  summing-node difference sp - sn is sampled 100 times a period from the clk edge, in the 1 after
  a 1 of period 4 and the 0 after a 0 of period 8. The first DAC is crossed as in the modulator,
  so its summing node moves the other way to the second DAC's.

## Results

Each corner was run at commit c61ea10 on 2026-12-22 with ota1_core extracted and the other cells
as schematics, with Rd2 at 730k, the comparator loaded by 5 fF in place of the level shifter and
the first output-limit window. The model bench prints the same figures in every CI run, and CI's
runs of the finished design are in `build/signoff/rto_sdm/spec/model/`:

```
make layout
signoff sim --out build/blocks_CORNER build/blocks.toml blocks --corner CORNER
```

where `build/blocks.toml` includes `signoff/rto_sdm.toml` and adds one bench, `blocks`, with
`command = "python3 -m model.blocks"` and `cell = ["bias", "ota1_core", "ota2_core",
"comparator", "rto_dac"]`.

| Parameter | Printed as | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rin, kΩ | `rin_ohm` | 399.4 | 434.2 | 360.7 |
| Rd1, kΩ | `rd1_ohm` | 279.6 | 304.0 | 252.5 |
| R2, kΩ | `r2_ohm` | 399.4 | 434.2 | 360.7 |
| Rd2, kΩ | `rd2_ohm` | 728.8 | 792.4 | 658.4 |
| T-network arm, kΩ | `rarm_ohm` | 998.4 | 1085.5 | 901.9 |
| T-network shunt, kΩ | `rshunt_ohm` | 42.93 | 46.68 | 38.77 |
| C1, pF | `c1_f` | 7.803 | 8.753 | 6.902 |
| C2, pF | `c2_f` | 5.000 | 5.617 | 4.416 |
| Rin noise, fA/√Hz | `rin_noise_a_rthz` | 203.7 | 186.4 | 229.2 |
| Rd1 noise, fA/√Hz | `rd1_noise_a_rthz` | 243.5 | 222.8 | 273.9 |
| R2 noise, fA/√Hz | `r2_noise_a_rthz` | 203.7 | 186.4 | 229.2 |
| Rd2 noise, fA/√Hz | `rd2_noise_a_rthz` | 150.8 | 138.0 | 169.7 |
| T-network arm noise, fA/√Hz | `rarm_noise_a_rthz` | 128.8 | 117.9 | 145.0 |
| T-network shunt noise, fA/√Hz | `rshunt_noise_a_rthz` | 621.4 | 568.5 | 699.1 |
| Lone 400k, nV/√Hz | `lone_noise_v_rthz` | 81.36 | 80.93 | 82.68 |
| ota1 A0, V/V | `ota1_a0` | 734.2 | 592.5 | 730.1 |
| ota1 unity-gain frequency, MHz | `ota1_ugb_hz` | 6.05 | 4.58 | 7.44 |
| ota1 output high, V | `ota1_out_high_v` | 0.979 | 0.882 | 1.071 |
| ota1 output low, V | `ota1_out_low_v` | 0.027 | 0.033 | 0.021 |
| ota1 noise, 20 Hz to 10 kHz, nV/√Hz | `ota1_noise_v_rthz` | 41.6 | 41.9 | 42.6 |
| ota1 noise at 1 kHz, nV/√Hz | `ota1_noise_1khz_v_rthz` | 48.2 | 48.8 | 49.1 |
| ota2 A0, V/V | `ota2_a0` | 580.1 | 460.7 | 596.1 |
| ota2 unity-gain frequency, MHz | `ota2_ugb_hz` | 4.69 | 3.32 | 6.04 |
| ota2 output high, V | `ota2_out_high_v` | 0.978 | 0.879 | 1.069 |
| ota2 output low, V | `ota2_out_low_v` | 0.020 | 0.038 | 0.024 |
| ota2 noise, 20 Hz to 10 kHz, nV/√Hz | `ota2_noise_v_rthz` | 59.4 | 60.8 | 60.3 |
| ota2 noise at 1 kHz, nV/√Hz | `ota2_noise_1khz_v_rthz` | 68.6 | 70.4 | 69.3 |
| Comparator delay, ns | `comparator_delay_s` | 4.78 | 21.72 | 1.96 |
| DAC1, 1 after 1, fC | `dac1_q11_c` | 976.1 | 891.2 | 1079.7 |
| DAC1, 1 after 0, fC | `dac1_q10_c` | 976.2 | 891.2 | 1079.8 |
| DAC1, 0 after 0, fC | `dac1_q00_c` | -976.1 | -891.1 | -1079.7 |
| DAC1, 0 after 1, fC | `dac1_q01_c` | -976.3 | -891.3 | -1079.9 |
| DAC2, 1 after 1, fC | `dac2_q11_c` | 392.6 | 361.1 | 431.3 |
| DAC2, 1 after 0, fC | `dac2_q10_c` | 392.6 | 361.1 | 431.3 |
| DAC2, 0 after 0, fC | `dac2_q00_c` | -392.6 | -361.1 | -431.3 |
| DAC2, 0 after 1, fC | `dac2_q01_c` | -392.6 | -361.2 | -431.4 |
| DAC1 summing node, 1 after 1, peak, mV | `dac1_vs11_peak_v` | 31.5 | 32.3 | 32.6 |
| DAC2 summing node, 1 after 1, peak, mV | `dac2_vs11_peak_v` | -24.5 | -26.5 | -24.5 |

That run read the loop resistors by their instance lengths and ran the lone 400k resistor, which
the port measurement has since replaced.

During a pulse the first summing node settles to about 8.4 mV of difference at tt (4.2 mV a side,
9.0 mV at ss_cold), after a peak of about 32 mV in the first 40 ns while ota1 takes up the DAC's
current step. The model's fit of the effective reference should see both.

The block runs took 22.0 s at tt, 28.8 s at ss_cold and 27.5 s at ff_hot on one ngspice thread
each, with up to two runs sharing the machine with other work. dac_pulse takes about two thirds of
that (13 to 18 s), the comparator 5 to 7 s, the OTA deck 3 to 4 s and the passives under 1 s.

## When a run fails

The command exits non-zero and prints no figure when ngspice reports an error, when a figure is
missing, garbled, printed twice or not finite, and when a value leaves its wide range:

| Parameter | Range |
|---|---|
| resistors and capacitors | the model's own plausibility bounds (Rin and R2 250 to 600 kΩ, Rd1 150 to 450 kΩ, Rd2 0.3 to 1.5 MΩ, arm 0.6 to 1.5 MΩ, shunt 20 to 70 kΩ, C1 5 to 11 pF, C2 3 to 7 pF) |
| the two sides of an element | within 1 % of each other |
| network noise at a summing node | within 2 % of the thermal noise of its conductance there |
| A0 | 3 to 100,000 |
| unity-gain frequency | 0.1 to 50 MHz |
| OTA noise | 5 nV/√Hz to 2 µV/√Hz |
| output limits | high above vdd/2 and at most vdd + 50 mV, low below vdd/2 and at least -50 mV |
| comparator delay | 0.2 to 100 ns |
| pulse charge | 50 fC to 5 pC, with the sign of its bit |
| summing node | within ±0.1 V |

It also stops when the T network's two figures leave no positive shunt, when the comparator latches a wrong bit, when an output is still moving at the end
of its step, and when the devices' noise does not add up to ngspice's total within 1 %.
