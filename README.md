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

Every analog block is a transistor schematic. SystemVerilog logic sequences
the start-up, searches the band and monitors lock, and a real-number
SystemVerilog model of the analog blocks, fitted from block simulations at
each corner, gives bandwidth, margin, lock time and jitter. The gain cell and
the band bank are drawn in Magic, pass DRC and LVS, and every bench that uses
them simulates their capacitance-only extractions at every corner. The
gain cell couples at W2/W1 = 0.35 with a lag on its nfet gates (section 1.3),
and meets its current phase and the quadrature row at every corner. The
OpenROAD flow rows and the node-range rows of the bank, divider and buffer
stand in `signoff/pending` as not met.

## 1 Design

### 1.1 Block diagram

```
 ref 150 MHz ─► pfd ─► cp ─► loop_filter ─► vctrl ─► qvco ═╦═ I ═► outbuf ─► clk_i
      │          ▲                              ║  ║       ║
      │          │                 order_det ◄══╝  ║       ╚═ Q ═► outbuf ─► clk_q
      │          └── fb 150 MHz ◄── tspc ×4 ◄── cml_div2 ◄─ I     (Q: dummy cml_div2)
      │                              └─► tspc ─► tap75 75 MHz ──────────┐
      └─► tspc ─► clk75 75 MHz ──────────────────────────────► grillquad_ctrl
 bias (beta multiplier) ─► qvco, cml_div2, order_det, outbuf, cp replica amplifier
```

Each leaf cell is an xschem schematic in `xschem/`, drawn as a circuit with
the reason for every size beside its device. The levels above the leaves are
hand-written SPICE in `spice/` (`qvco`, `divider`, `oscillator_path`,
`grillquad_analog`). The coil is a center-tapped pi model of 2.4 nH with
Q = 11 at 4.8 GHz, identical in both cores, and stays outside the drawn
block.

### 1.2 Blocks

The leaf cells are listed below with their design.

| Cell | Design |
|---|---|
| gm_cell | complementary LVT cross pairs (W1 = 42 µm n, 40 µm p at 0.35 µm) and coupling pairs (W2 = 14.7 µm n, 14 µm p, W2/W1 = 0.35), the pfet gates straight from the tank and the nfet gates lagged through res_xhigh_po with MIMs across (0.75 and 3.1 µm by 5.73 µm, 4.2 and 2.0 µm plates), 58:1 tail mirror, 2.91 mA a core at tt, drawn as common-centroid pairs |
| cap_bank | fixed 3.3 by 3.3 µm MIM plus 5 binary bits, bit k of 2^k unit slices, each a 2.35 µm MIM a side and an NMOS switch, one resistor bias pair a bit, drawn as 31 mirrored slices |
| varactor | four groups of 6, 2, 2 and 5 cap_var_hvt of 12 by 0.3 µm a side, each AC-coupled by its own MIM and biased through 3.3 kΩ from its own tap, so that Kvco holds over a wider control range |
| tune_bias | one for both cores, a Banba bandgap that sets 4.5 µA against temperature, a string on four PNPs for the staggered taps (0.70 to 1.42 V at 25 °C, falling 1.6 to 1.8 mV/K), a park tap at 0.79 V and the pump's vref at 0.450 V, each filtered (400 kΩ and 2 pF, vref 100 kΩ and 1 pF) |
| start_kick | a one-shot on the rising core bias that pulls I and then pushes Q, so the QVCO starts in the wanted order |
| cml_div2 | tail-less CML master-slave latches with AC-coupled LVT clock pairs, 3 µm cross pairs and output bleeders, and a converter to CMOS that takes slave_n through 50 fF into an inverter held at its own trip point by 73 kΩ, so that no thresholds stack at ss and -40 °C |
| order_det | two CML flip-flops of the divider's latch, Q sampling I and I sampling Q inverted, outputs ANDed, I and Q loaded alike |
| tspc_div2 | 15-device TSPC divide-by-2 with an active-low reset that holds against a running clock |
| pfd | two kit dfrtp_1 flops reset through a nand2 and one buf_1, matched true and complement outputs |
| cp | current steering with a replica error amplifier on LVT loads and an LVT trim device that trims UP to DN at vout's voltage from 0.5 to 1.4 V, reference vref from tune_bias across five R1-type res_high_po units, Icp 120 µA at tt, trim in four steps, hold parks vout at the park tap |
| loop_filter | R1 = 13.4 kΩ, C1 = 43.3 pF, C2 = 0.26 pF, R3 = 7.04 kΩ, C3 = 0.10 pF, with about 0.8 pF of varactor load on vctrl |
| bias | beta multiplier with a capacitive start-up, PMOS LVT mirrors, en, en_vco and en_div gates |
| outbuf | two resistor-loaded, AC-coupled LVT NMOS gain stages whose gates are held at their own stage's level, a self-biased limiting inverter and one driver into the 20 fF PHY load, sized for matched delay; the inn side ends at its second stage, which loads inn as the first side loads inp |

### 1.3 Coupling ratio

The first cut set W2/W1 to tan Δφ, where Δφ is the gain cell's own delay
phase at 4.8 GHz. The qvco bench measures it on a probe gain cell whose outputs are
held at 1.0 V while its coupling gates are driven in antiphase, as the phase
of the drain current drawn against the gate voltage (AC at 4.8 GHz). The
results on the first cut are listed below.

| Corner | Δφ at 4.8 GHz | tan Δφ |
|---|---|---|
| tt | 7.16° | 0.126 |
| ss | 8.61° | 0.151 |
| ff | 5.95° | 0.104 |

At the first cut's W2/W1 of 0.126 the coupling was too weak to hold
quadrature under mismatch. On large signals the coupling pairs also carry
more current than their width ratio, so that cell's summed current led the
tank voltage by +14 to +18° at each corner's own swing (gm bench,
extracted). The product's gain cell, revision 5, couples at W2/W1 = 0.35 and
lags the nfet gates through series res_xhigh_po with MIMs across, which
cancels that lead, while the pfet gates are driven straight from the tank so
that their large gate capacitance costs no lag loss. On its extraction its
current phase reads -0.41, -1.85 and +1.49° at tt, ss and ff (design notes
1.10, tank mismatch study in 1.15).

### 1.4 Start-up and order

The coupling also admits the reversed order, Q leading I, about 140 MHz lower.
The sequencer reads order_ok once 0.5 µs have passed since it enabled the
oscillator and the tap has counted twice, so a slow start does not read as
the reversed order. It drops en_vco for 1 µs on the reversed order, gives up
with cal_fail and order_fail after four reversed starts, and sets cal_fail
alone if the tap has not counted within 8 µs. The start_kick cell makes the
wanted order the one that a start from rest reaches. The order bench holds
the QVCO in the reversed order by 3 mA of injected current at 4.6 GHz,
checks that order_ok reads low, cuts the injection and en_vco, restarts the
oscillator from rest, and checks 384 cycles later that it runs in the wanted
order with order_ok high. The detector stays on in lock, because with its
tail off its inputs lose capacitance and move the oscillator by about 20 to
30 MHz between the search and lock (design notes 1.4).

### 1.5 Logic

The logic in `rtl/` runs on clk, the reference divided by 2. Its ports are
listed below.

| Port | Dir | Meaning |
|---|---|---|
| clk | in | 75 MHz, reference / 2 |
| tap | in | 75 MHz monitor tap, asynchronous to clk until lock |
| order_ok | in | order detector, synchronised into clk |
| rst_n | in | asynchronous reset, released on each domain's own edge |
| addr[2:0], wdata[7:0], wr | in | register port on clk |
| rdata[7:0] | out | registered read, one clk after addr |
| band[4:0], trim[1:0] | out | bank code, pump current trim |
| en_bias, en_vco, en_div, hold | out | sequencer controls |
| locked, lol, cal_fail | out | status; a stopped reference clears locked and sets lol with no clk |

The register block holds the registers below. Writes made in the first two
clk cycles after reset release are lost to the reset synchroniser.

| Addr | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CTRL | read/write | 0x03 | 0 enable, 1 auto_recal, 2 manual_band, 3 manual_hold, 7 restart (write 1, reads 0) |
| 1 | BAND_MAN | read/write | 0x10 | 4:0 band code used while manual_band is set, one that locks at 4.8 GHz inside the used control range of section 2.1, since a band that locks outside it misses the bandwidth row |
| 2 | TRIM | read/write | 0x01 | 1:0 pump current trim |
| 3 | WINDOW | read/write | 0x20 | 7:0 search window in steps of 16 reference cycles (32 = 512), 0 acts as 1 |
| 4 | STATUS | read, write 1 to clear bit 1 | 0x00 | 0 locked, 1 lol, 2 cal_fail, 3 order_fail, 4 searching, 5 ref_lost |
| 5 | BAND | read | 0x10 | 4:0 band code in use |
| 6 | COUNT_LOW | read | 0x00 | bits 7:0 of the last monitor window count |
| 7 | COUNT_HIGH | read | 0x00 | 3:0 holding bits 11:8 of that count |

After reset the sequencer enables the bias, waits 1 µs, enables the
oscillator and dividers, waits 0.5 µs and for two tap counts, and checks the
order. The band search
then takes five binary steps with hold asserted, each counting the tap over
512 reference cycles, and keeps whichever bracketing code counted nearer the
target. The monitor counts the tap in windows of 2,048 reference cycles,
expecting 1,024. It sets locked on a window within ±1 count and flags lol on
a window or a running difference since lock beyond ±3. A flop that changes
every fourth clk edge is watched from the tap domain, so a lost reference
also clears locked.

### 1.6 Model

The model in `model/` is a real-number SystemVerilog model of every analog
block, with assertions on the detector's reset pulse, the pump's on time and
compliance, vctrl, the divider's rate and the bias. Its QVCO follows the tank
equation 1/f² = A(code) + S(code)·B(vctrl), fitted from the band sweep and the
fine tuning curve, with frequency, core current and impulse sensitivity
moving with W2/W1 as fitted from runs at two other ratios. It models the
order, so the logic's restart is exercised. Where the QVCO holds the
reversed order the model's reversed start runs at the measured offset, and
where it does not, the start reads reversed for the measured decay and then
turns to the wanted order. The blocks bench writes the
parameters at each corner from its own transistor runs. It takes the used
control range from the fine tuning curve, as the widest run about the search
voltage whose gain holds ±10% of its mean, cut to the pump's full-current
range, and reads the band table over it. `model/loop.py` gives the linear
loop's bandwidth and margin over every band that reaches 4.8 GHz inside that
range. The blocks bench also measures the oscillator at the locking code and
search voltage at -40, 25 and 105 °C, fits the drift as a square in
temperature, and runs the model calibrated at -40 °C with the worst search
landing, ramped to 105 °C and back, which must hold lock. `model/noise_budget.py` turns the ISF (20 charge kicks in
one transient) and .noise at the cycle's bias points into the model's noise
sources, so the jitter is an estimate from simulated sensitivities and device
noise, never from a noiseless transient. The tune_bias taps enter as one more
source, from .noise of the leaf under its varactor load and the oscillator's
gain to each tap, measured by stepping one tap at a time.

## 2 Results

The figures of sections 2.1 and 2.2 come from the CI run of commit 6bd9ea1
on a clean clone with an empty HOME. The gain cell and the bank enter every
bench as their capacitance-only extractions, and the other cells as
transistor schematics with kit junction areas and estimated wire loads.
Model figures come from the real-number model fitted to those runs. The
figures of section 2.3 come from the extracted layouts of the two drawn
cells, in `signoff run` of their own configurations in the same CI run.

### 2.1 Specification rows

The rows of the specification are listed below with their figures.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency of the bank | ≤ 4.70 GHz | 4.26 GHz | 4.13 GHz | 4.40 GHz | extracted cells, blocks |
| Highest frequency of the bank | ≥ 4.90 GHz | 5.11 GHz | 5.10 GHz | 5.14 GHz | extracted cells, blocks |
| Smallest overlap of adjacent bands | ≥ 1 MHz | 124.9 MHz | 90.4 MHz | 126.5 MHz | extracted cells, blocks |
| Reference spur at the highest-gain band | ≤ -42 dBc | -79.4 dBc | -74.6 dBc | -79.9 dBc | extracted cells, blocks |
| Least bandwidth over the bands | ≥ 2 MHz | 2.56 MHz | 2.68 MHz | 2.36 MHz | model, blocks |
| Greatest bandwidth over the bands | ≤ 4 MHz | 3.01 MHz | 3.06 MHz | 2.98 MHz | model, blocks |
| Least phase margin over the bands | ≥ 55° | 64.1° | 65.3° | 62.9° | model, blocks |
| Lock from reset, band search included | ≤ 30 µs | 21.4 µs | 19.9 µs | 20.7 µs | model, blocks |
| Integrated jitter, 10 kHz to 40 MHz, estimate | ≤ 1.5 ps at tt | 0.94 ps | | | model from ISF and .noise, blocks |
| Settled phase error at the detector | ≤ 50 ps | 12.4 ps | 10.9 ps | 12.2 ps | extracted cells, loop (settling run) |
| Drift over the last ten reference cycles | ≤ 10 ps | 0.096 ps | 0.038 ps | 0.013 ps | extracted cells, loop (settling run) |
| Oscillator cycles a reference cycle, less 32 | 0 | 0 | 0 | 0 | extracted cells, loop (transistor run) |
| Correction of the right sign | 1 | 1 | 1 | 1 | extracted cells, loop (transistor run) |
| Model against transistors on a phase step | ≤ 20% | 5.3% | 11.5% | 10.6% | model and extracted cells, loop |
| Power of the locked synthesizer | ≤ 35 mW at tt | 31.2 mW | | | extracted cells, loop (transistor run) |
| Logic bench failures | 0 | 0 | | | model, logic |
| Monitor detection of a ±0.5% error | ≤ 4,096 cycles | 3,329 | | | model, logic |
| Monitor flags in lock | 0 | 0 | | | model, logic |
| Unknown outputs after reset | 0 | 0 | | | Icarus, reset |
| Quadrature error under mismatch, 10 samples | ±2.5° | -1.64 to +1.72° | -1.27 to +2.49° | -0.95 to +0.85° | extracted cells, qvco_mm |

The settling run starts in lock after 50 cycles of a 0.5 ns step and runs 225
reference cycles, with the oscillator and divider behavioural and fitted at
that corner by a transistor run of the oscillator path, and with bias,
detector, pump and loop filter on transistors. The transistor run is the
whole transistor deck for ten reference cycles, started in lock from the fit
with a phase step of 267 to 312 ps. The model runs the same step from the
loop bench's own fit, pump, filter and divider runs. The OpenROAD flow rows
and every other row that `signoff/pending` lists are not met.
The jitter is an estimate from the oscillator's impulse sensitivity function
and the devices' .noise at the cycle's bias points, never from a noiseless
transient. It also meets the stretch limit of 1.2 ps.

The bank's range and overlap rows and the bandwidth and phase margin rows are
read over the used control range that the blocks bench finds at each corner
(section 1.6), and they hold for the bands that lock at 4.8 GHz inside it. The
band search parks vctrl at the park tap, 0.79 V, and keeps the band nearest
4.8 GHz there, band 7 at tt and ss and band 8 at ff in the model, each one
of these bands. In the model's drift case, calibrated at -40 °C and ramped
to 105 °C and back, vctrl stays inside the range at every corner. The range
and its bands at each corner are listed below (blocks bench, extracted gain
cell and bank).

| Figure | tt | ss | ff |
|---|---|---|---|
| used control range | 0.5 to 1.3 V | 0.5 to 1.1 V | 0.7 to 1.5 V |
| bands that lock at 4.8 GHz inside it | 5 to 11 | 5 to 8 | 8 to 16 |
| vctrl in the drift case | 0.88 to 1.03 V | 0.90 to 0.96 V | 0.89 to 0.98 V |

The pump holds its current from about 0.2 V to 1.57 V or more, so a band
that locks outside the used range but inside the pump's range still locks,
at a lower Kvco and a lower bandwidth. At ss band 10 locks at 1.32 V with
113 MHz/V and a bandwidth of 1.39 MHz, and at ff band 6 locks at 0.55 V with
1.68 MHz, both below the row (model over the band table's 0.47 to 1.33 V).
These figures come from the blocks bench run again at each corner on commit
28eef45, whose circuits and benches are those of 6bd9ea1, and which repeated
every blocks figure of the specification rows above.

With gain cell revision 5 every sample meets the quadrature row. The
qvco_mm bench prints the error at the tanks and the skew of the Q buffer
less the I buffer apart, as listed below (10 samples a corner, CI run).

| Figure | tt | ss | ff |
|---|---|---|---|
| error at clk_i and clk_q | -1.64 to +1.72°, σ 1.01° | -1.27 to +2.49°, σ 1.16° | -0.95 to +0.85°, σ 0.60° |
| error at the tanks | -0.34 to +1.82°, σ 0.78° | -0.55 to +2.50°, σ 1.11° | -0.16 to +1.16°, σ 0.45° |
| buffer skew | -0.75 to +0.48 ps, σ 0.35 ps | -0.53 to +0.53 ps, σ 0.38 ps | -0.55 to +0.35 ps, σ 0.25 ps |
| samples outside ±2.5° | 0 of 10 | 0 of 10 | 0 of 10 |

`make quadrature`, 30 samples a corner on commit 4d00957, gave the figures
below, and its first ten samples at each corner are those of the CI run. At
tt sample 11 logged a varactor overflow in its operating point, so signoff
took no value from it, and the column leaves it out (design notes 1.17).

| Figure | tt | ss | ff |
|---|---|---|---|
| error at clk_i and clk_q | -1.64 to +2.10°, σ 0.97° | -2.20 to +2.49°, σ 1.06° | -1.21 to +1.63°, σ 0.68° |
| error at the tanks | -0.91 to +1.82°, σ 0.74° | -1.48 to +2.50°, σ 0.97° | -0.56 to +1.18°, σ 0.50° |
| buffer skew | -0.85 to +1.04 ps, σ 0.38 ps | -0.78 to +0.85 ps, σ 0.39 ps | -0.67 to +0.76 ps, σ 0.29 ps |
| samples outside ±2.5° | 0 of 29 | 0 of 30 | 0 of 30 |

The stretch row quadrature_3sigma is missed, at 3.43° on the 30 samples at
ss.

### 2.2 Project rows

The project's own rows are listed below.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| pump_icp_r1, Icp·R1 from its design of 1.612 V | ±8% | +0.04% | -0.91% | -0.31% | pump |
| pump_mismatch, UP less DN at 0.9 V | ±10% | +1.4% | -0.2% | +4.6% | pump |
| pump_mismatch_low and pump_mismatch_high, at 0.5 and 1.3 V | ±10% | +2.0%, +1.6% | +1.3%, -0.4% | +5.8%, +2.7% | pump |
| pump_icp_r1_hot_low and pump_mismatch_hot_low, 105 °C and 1.71 V | ±8%, ±10% | -3.2%, +0.4% | | -3.9%, +1.0% | pump |
| pump_offset, static offset at 0.81 V | ±40 ps | 11.9 ps | 10.9 ps | 19.7 ps | pump |
| settling_settled, change of the settled error | ±0.2 ps | -0.007 ps | 0.044 ps | -0.016 ps | loop |
| loop_bandwidth_typical, model at the preset band | 2 to 4 MHz | 3.09 MHz | | | loopgain |
| divider_rate, highest first-TSPC rate, and at -40 °C at tt and ss | 2.68, 2.54, 2.85 GHz | ≥ 3.21 GHz | ≥ 3.21 GHz | ≥ 3.21 GHz | divider |
| bias_startup and bias_restart | 1 | 1 | 1 | 1 | bias |
| order_detect and order_start | 1 | 1 | 1 | 1 | order |
| clock_levels | 1 | 1 | 1 | 1 | loop |
| clock_quadrature, no mismatch | ±2.5° | -0.10° | -0.10° | -0.11° | loop |
| drift_margin, reach left after landing and drift | ≥ 0 MHz | +12.8 MHz | +13.4 MHz | +14.1 MHz | drift |
| drift_hold, model holds lock from -40 to 105 °C | 1 | 1 | 1 | 1 | blocks |
| bank_node_high and bank_node_low | 0 to 1.95 V | -0.031 to 1.63 V | -0.038 to 1.57 V | -0.022 to 1.67 V | drift |
| divider_node_high and divider_node_low | 0 to 1.95 V | -0.22 to 1.95 V | -0.20 to 1.85 V | -0.25 to 2.03 V | divider |
| outbuf_node_high and outbuf_node_low | 0 to 1.95 V | -0.055 to 1.92 V | -0.052 to 1.83 V | -0.052 to 2.01 V | outbuf |
| outbuf_cold_levels, both outputs pass 10% and 90% of vdd at -40 °C, 0.2 V input | 1 | 1 | 1 | | outbuf |

A divider rate of 3.21 GHz is the top of the bench's sweep, not a limit
found. The divider bench sets aside the periods that end within 128 input
cycles of release, since the divider runs 0.5 µs before the search starts.
The drift bench starts each run in the wanted order and checks it in every
counted period. The model's drift case calibrates at -40 °C with the worst
search landing and ramps to 105 °C and back, on the drift that the blocks
bench measures at the locking code and search voltage. The band search counts both
tap edges, 512 counts in its 512-cycle window, so its worst landing is half
a band step plus 9.4 MHz, 22.3 MHz at tt and 26.8 MHz at ss in the model's
drift case. The blocks bench also prints the model's time from reset to the
locked flag, 33.3 µs at tt, against lock at 21.3 µs. The rows that are
missed stand in `signoff/pending` with their reasons.

### 2.3 Drawn cells

The gain cell and the band bank are drawn by the Magic scripts in `layout/`
with the kit's device generators. Both pass DRC in the kit's KLayout deck
and Magic's full rules and match their schematics in LVS, and their rows
run on their capacitance-only extractions. Their figures are listed below.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Gain cell current phase at 4.8 GHz, at the corner's own swing | ±5° | -0.41° | -1.85° | +1.49° | extracted, gm |
| Bank step linearity, worst of 31 steps | ≤ 0.5 LSB | 0.252 LSB | 0.240 LSB | 0.270 LSB | extracted, bank |
| Gain cell area | reported | 2,694 µm² | | | layout |
| Bank area | reported | 4,110 µm² | | | layout |

Gain cell revision 5 meets its current phase on its extraction. The gain
cell bench drives it at half the QVCO's differential swing at each corner,
from the qvco bench. The bank's fixed MIM is 3.3 µm a side, set for
revision 5's extracted wiring and the four-group varactor (design notes
1.11). The fault `bank_plate_via_one_side` drops the via from each n-side
plate to its strap, and LVS catches it. The drawn cells are shown below.

![Gain cell layout, revision 5](doc/gm_cell_layout.png)
![Band bank layout](doc/cap_bank_layout.png)

### 2.4 Other figures

The tuning curves at tt (`make tuning`, about 42 CPU minutes, run once on the
first cut's schematic outside CI) are shown below. They predate the present
varactor bias, order detector and drawn cells.

![Tuning curves, schematic, tt, first cut](doc/tuning_curves.png)

The lock transients of the two loop runs at tt are shown below, from
`make loop` and `make plots` on commit 21c39a3, with the gain cell and the
bank extracted. The settling run's first 50 cycles correct a 0.5 ns step,
and the transistor run starts in lock with a step of 298 ps.

![Settling run at tt](doc/lock_settling.png)
![Transistor run at tt](doc/lock_transistor.png)

The wall time of each bench in the CI run of commit 6bd9ea1 is listed below,
read from its run folders' file times, with seven benches at once on eight
cores. The loop bench runs three simulations at once after its fit, the
drift bench two parts at once, and the blocks bench two for a part of its
QVCO runs.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 15.0 min | 15.5 min | 16.5 min |
| drift | 16.0 min | 15.8 min | 15.9 min |
| order | 14.5 min | 14.1 min | 14.9 min |
| loop | 5.7 min | 5.2 min | 7.1 min |
| qvco_mm, 10 samples, each | 2.2 to 3.8 min | 2.1 to 2.8 min | 2.0 to 2.7 min |
| divider, each run | 1.3 min | 1.3 min | 1.2 min |
| pump, each run | 0.9 min | 1.1 min | 0.9 min |
| logic | 1.6 min | | |
| loopgain | 1.5 min | | |
| outbuf, bias, reset | under 0.5 min each | | |

The whole of `.ci/run` took 43.0 minutes. The CPU time of each bench was
not measured.

## 3 Use

The project needs the tools of this machine's image: ngspice, xschem, Magic,
Netgen, KLayout, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

The main job locks the loop at the typical corner and prints its figures.

    make loop

The tests of the project's own measurement code, model and logic benches
pass with

    make test

`.ci/run` builds everything from source, runs the tests, runs `signoff run`
on each configuration in `signoff/` and prints `signoff/pending`. One bench
at one corner runs with `make sim BENCH=pump CORNER=ss`. `make model` runs the
model on typed-in design values, `make logic` runs the logic bench and reset
test, `make crossings` runs each block's shortest bench at the crossings
outside CI and writes `doc/crossings.rst`, `make tuning` redraws the tuning
curves, and `make plots` redraws the lock plots from the last `make loop`.
`make layout` draws the gain cell and the bank from their Magic scripts in
`layout/`, `make layout-plots` redraws their pictures with the klayout module
of `$PYTHON_EXE`, and `make quadrature` runs 30 mismatch samples of the
qvco_mm bench at each corner outside CI. `make loop` and `make quadrature`
print each run as it starts and ends.

## 4 Documents

The design review table is in `doc/design_review.rst`, the design failures
met, with cause and fix, are in `doc/design_notes.rst`, and the crossing runs
are in `doc/crossings.rst`.
