<!-- ---------------------------------------------------------------------------
  README.md    grillquad quadrature clock synthesizer
---------------------------------------------------------------------------- -->

# grillquad

grillquad is a 4.8 GHz quadrature clock synthesizer for the DRAM PHY of a
memory controller, built in SKY130 for 1.8 V ±5% and -40 to 105 °C. The I
output clocks the PHY and Q, a quarter cycle later, is its strobe. An
integer-N charge-pump PLL multiplies a 150 MHz reference by 32 around an LC
quadrature VCO. Each core's gain cell also draws current from the other
core's 90°-advanced outputs, with a W2/W1 ratio that cancels the gain cell's
delay, so the oscillation stays on the LC resonance (current-weight-average
phase adjusting, section 3.1 of *A Study of Phase-Adjusting Architectures for
Low-Phase-Noise Quadrature Voltage-Controlled Oscillators*).

This is the first loop: every analog block is a first-cut transistor
schematic and the loop locks at all three corners. The logic, the
real-number model, the noise budget and the drawn gain cell and bank are
not built yet, and their rows stand in `signoff/pending`.

## 1 Design

### 1.1 Block diagram

```
 ref 150 MHz ─► pfd ─► cp ─► loop_filter ─► vctrl ─► qvco ═╦═ I ═► outbuf ─► clk_i
      │          ▲                                         ║
      │          │                                         ╚═ Q ═► outbuf ─► clk_q
      │          └── fb 150 MHz ◄── tspc ×4 ◄── cml_div2 ◄─ I     (Q: dummy cml_div2)
      │                              └─► tspc ─► tap75 75 MHz
      └─► tspc ─► clk75 75 MHz
 bias (beta multiplier) ─► qvco, cml_div2, outbuf, cp replica amplifier
```

Each leaf cell is an xschem schematic in `xschem/`, drawn by
`tools/draw_schematic.py` from a device table that gives the reason for every
size beside the device. The levels above the leaves are hand-written SPICE in
`spice/` (`qvco`, `divider`, `oscillator_path`, `grillquad_analog`). The coil
is a center-tapped pi model of 2.4 nH with Q = 11 at 4.8 GHz, identical in
both cores, and stays outside the drawn block.

### 1.2 Blocks

The leaf cells are listed below with their first-cut design.

| Cell | Design |
|---|---|
| gm_cell | complementary LVT cross pairs (W1 = 30 µm n, 40 µm p) and coupling pairs (W2 = 3.8 µm n, 5.0 µm p), 35:1 tail mirror, 1.75 mA a core |
| cap_bank | fixed 0.16 pF plus 5 binary MIM bits of 12.5 to 200 fF a side, NMOS switches with resistor bias |
| varactor | two groups of six cap_var_hvt a side, AC-coupled and biased 0.6 V apart for a flatter gain |
| cml_div2 | tail-less CML master-slave latches with AC-coupled LVT clock pairs, follower and comparator to CMOS |
| tspc_div2 | 15-device TSPC divide-by-2 with an active-low reset that holds against a running clock |
| pfd | two kit dfrtp_1 flops reset through a nand2 and one buf_1, matched true and complement outputs |
| cp | current steering with a replica error amplifier that trims UP to DN at vout's voltage, reference of vdd/4 across four R1-type res_high_po units, trim in four steps, hold parks vout at vdd/2 |
| loop_filter | R1 = 13.4 kΩ, C1 = 43.3 pF, C2 = 0.26 pF, R3 = 7.04 kΩ, C3 = 0.10 pF, with about 0.9 pF of varactor load on vctrl |
| bias | beta multiplier with a capacitive start-up, PMOS LVT mirrors, en, en_vco and en_div gates |
| outbuf | AC-coupled self-biased inverter and a six-inverter chain with a weak cross latch, 20 fF PHY load |

### 1.3 Coupling ratio

W2/W1 is set to tan Δφ, where Δφ is the gain cell's own delay phase at
4.8 GHz. The qvco bench measures it on a probe gain cell whose outputs are
held at 1.0 V while its coupling gates are driven in antiphase, as the phase
of the drain current drawn against the gate voltage (AC at 4.8 GHz). The
results are listed below.

| Corner | Δφ at 4.8 GHz | tan Δφ |
|---|---|---|
| tt | 7.16° | 0.126 |
| ss | 8.61° | 0.151 |
| ff | 5.95° | 0.104 |

W2/W1 is set for tt, 0.127 on the NMOS pairs and 0.125 on the PMOS pairs. A
large-signal run at 0.55 V a side gave 7.56°, close to the small-signal
value. The kit's models are quasi-static, so the delay is mostly gate-drain
feedthrough.

## 2 Results

All figures below come from transistor schematics with kit junction areas and
estimated wire loads. None comes from an extracted layout, and none from the
real-number model, which is not built yet. The loop figures come from
`signoff run signoff/grillquad.toml`, bench `loop`, which runs two simulations
at each corner because the whole transistor deck costs about 40 ms of CPU a
time point, some 2.7 hours for a settled phase step (see section 2.2).

### 2.1 Specification rows met

The rows of the specification met so far are listed below with their run.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Settled phase error at the detector | ≤ 50 ps | 24.2 ps | 22.4 ps | 24.1 ps | settling run |
| Drift over the last ten reference cycles | ≤ 10 ps | 2.3 ps | 1.0 ps | 4.4 ps | settling run |
| Oscillator cycles a reference cycle, less 32 | 0 | 0 | 0 | 0 | transistor run |
| Correction of the right sign | 1 | 1 | 1 | 1 | transistor run |
| Power of the locked synthesizer | ≤ 35 mW at tt | 22.0 mW | 18.1 mW | 25.8 mW | transistor run |

The settling run starts from a 0.5 ns phase step and runs 150 reference
cycles with the oscillator and divider behavioural, fitted at that corner by a
transistor run of the oscillator path (frequency and Kvco at the preset band,
vctrl load, first feedback edge), and with bias, detector, pump and loop
filter on transistors. The transistor run is the whole transistor deck for
ten reference cycles, started in lock with vctrl preset from the fit and a
phase step of 177 to 299 ps. The settled error is negative at every corner, the
feedback edge leading the reference by about 23 ps.

### 2.2 Project rows and other figures

The project's own rows, all met at every corner, are listed below.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| pump_icp_r1, Icp·R1 from its design of 2.686 V | ±8% | +0.2% | -5.8% | +5.8% | pump |
| pump_mismatch, UP less DN at 0.9 V | ±10% | +1.7% | -0.8% | +6.4% | pump |
| pump_offset, static offset at 0.81 V | ±40 ps | 10.9 ps | 9.9 ps | 18.8 ps | pump |
| divider_rate, highest first-TSPC rate | 2.68, 2.54, 2.85 GHz | ≥ 3.21 GHz | 2.82 GHz | ≥ 3.21 GHz | divider |
| bias_startup and bias_restart | 1 | 1 | 1 | 1 | bias |
| clock_levels, both outputs past 10% and 90% of vdd | 1 | 1 | 1 | 1 | loop, transistor run |
| clock_quadrature, lag of clk_q less 90°, no mismatch | ±2.5° | 0.006° | 0.000° | 0.008° | loop, transistor run |

A divider rate of 3.21 GHz is the top of the bench's sweep, not a limit found.
Other figures of the same runs are listed below.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Kvco at the preset band, fitted | 182 MHz/V | 183 MHz/V | 172 MHz/V | loop, fit run |
| vctrl at 4.8 GHz | 0.81 V | 0.75 V | 0.95 V | loop, fit run |
| vctrl load of both varactors | 0.78 pF | 0.60 pF | 0.80 pF | loop, fit run |
| CPU of fit, settling and transistor runs | 150, 133, 570 s | 141, 131, 484 s | 158, 136, 592 s | loop |

The tuning curves at tt (`make tuning`, bench `tuning`, about 42 CPU minutes,
run once outside CI) span 4.31 to 5.37 GHz over vctrl 0.3 to 1.5 V, and cover
4.70 to 4.90 GHz with overlapping bands. Near 4.8 GHz the gain is about
185 MHz/V, against the 145 MHz/V planned.

![Tuning curves, schematic, tt](doc/tuning_curves.png)

The lock transients of the two loop runs at tt are shown below.

![Settling run at tt](doc/lock_settling.png)
![Transistor run at tt](doc/lock_transistor.png)

### 2.3 Rows not met

Every other row of the specification stands in `signoff/pending` with its
reason. The band range and overlap, quadrature under mismatch, reference
spur, bandwidth, phase margin, lock time, jitter and the model's agreement
wait for the blocks and mismatch benches and the real-number model. The logic
rows wait for the logic. No figure is given for them here.

## 3 Use

The project needs the tools of this machine's image: ngspice, xschem, the
SKY130 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

The main job locks the loop at the typical corner and prints its figures.

    make loop

The tests of the project's own measurement code and schematics pass with

    make test

`.ci/run` builds everything from source, runs the tests, runs `signoff run`
on each configuration in `signoff/` and prints `signoff/pending`. One bench
at one corner runs with `make sim BENCH=pump CORNER=ss`, and `make plots`
redraws the lock plots from the last `make loop`.

## 4 Documents

The design review table is in `doc/design_review.rst`, and the design
failures met, with cause and fix, are in `doc/design_notes.rst`.
