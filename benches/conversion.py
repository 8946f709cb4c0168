#!/usr/bin/env python3
"""Whole-circuit conversion of a 32-sample sine"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import model_parameters, records, spectrum, wholecircuit  # noqa: E402
from aresma.benchkit import Bench, measure  # noqa: E402

LSB = 1.8 / 1024
PERIOD = 100e-9
HOLD = 25e-9

# Read the held difference 0.5 ns after the clk pin has fallen, ahead of the first DAC step
HELD = 1.0e-9
SAMPLES = 32
CYCLES = 15
FREQUENCY = CYCLES / SAMPLES / PERIOD
AMPLITUDE = 0.85
BITS = 9

# Conversion that lands near mid-scale, and the one half a period of the tone later
MID_SAMPLE = 1
MID_TARGET = 0.25 * LSB

# Model run on the same input, updated every 10 ps
MODEL = ROOT / "build/model/model_sim"
MODEL_INPUT_STEP_NS = 0.01
MODEL_SEED = 3001

bench = Bench.from_environment()
folder = bench.folder
vdd = bench.vdd
vref = bench.vref
INCLUDES = bench.includes

FRONT_END = """* sampling front end, aperture run
{includes}
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n
xinput vinp vinn 0 sine_input cm=0.45 amplitude={amplitude} freq={frequency} phase={phase}
xbuffer clk clks clksb vdd 0 clock_buffer
xswitchp vinp topp clks clksb vdd 0 bootstrap_switch
xswitchn vinn topn clks clksb vdd 0 bootstrap_switch
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 sar_dac
xcomparator topp topn 0 outp outn vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f
.option method=trap reltol=1e-3 klu
.control
save v(topp) v(topn)
* Take ngspice's own steps up to 100 ps, because the comparator is held in
* reset and takes no decision here.
tran 0.1n {stop} 0 100p uic
let difference = v(topp) - v(topn)
meas tran held find difference at={held_at}
.endc
.end
"""

LOGIC = """* sar_logic loop delays, {view} view
{includes}
.include "{logic}"
.include "{root}/benches/logic_smoke_stimulus.spice"
.option method=trap reltol=1e-3 klu
.control
save v(ready) {switches}
tran 50p 70n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ready) {switches}
.endc
.end
"""

CONVERSION = """* whole circuit, {samples} samples at {cycles}/{samples} of fs
{includes}
.include "{root}/circuits/sar_adc.spice"
.include "sar_logic_cosim.spice"
.option method=trap reltol=1e-3 klu

xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n
xreset rst_n 0 step_source level={vdd} delay=5n
xinput vinp vinn 0 sine_input cm=0.45 amplitude={amplitude} freq={frequency} phase={phase}

xadc vinp vinn vref clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0 sar_adc
cload9 dout9 0 10f
cload8 dout8 0 10f
cload7 dout7 0 10f
cload6 dout6 0 10f
cload5 dout5 0 10f
cload4 dout4 0 10f
cload3 dout3 0 10f
cload2 dout2 0 10f
cload1 dout1 0 10f
cload0 dout0 0 10f
cloadeoc eoc 0 10f

.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd) v(vref)
+ v(xadc.topp) v(xadc.topn) v(xadc.clkc)
tran 0.1n {stop} 0 {maximum_step} uic
meas tran vdd_pp pp v(vdd) from=125n to=195n
meas tran vref_pp pp v(vref) from=125n to=195n
meas tran topp_min min v(xadc.topp) from=100n to={stop}
meas tran topn_min min v(xadc.topn) from=100n to={stop}
let difference = v(xadc.topp) - v(xadc.topn)
meas tran mid_held find difference at={mid_held_at}
meas tran opposite_held find difference at={opposite_held_at}
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
"""


def hold_time(conversion):
    return conversion * PERIOD + HOLD


def phase_for(conversion, aperture):
    """Sine phase in degrees that puts the sample of this conversion at the zero crossing."""
    return (-360.0 * FREQUENCY * (hold_time(conversion) + aperture)) % 360.0


# Cap the compare steps from the latch at this corner
compare_cap = wholecircuit.compare_cap(bench)

# Match the d_cosim loop delay to the kit cells at this corner
if not MODEL.exists():
    sys.exit(f"{MODEL} is missing; run make model")
cells_delay = wholecircuit.cosim_with_kit_delay(bench)

# Find the aperture, then place one sample just above mid-scale
nominal_aperture = -0.3e-9
trial = phase_for(MID_SAMPLE, nominal_aperture)
log = bench.simulate("aperture", FRONT_END.format(includes=INCLUDES, vdd=vdd, vref=vref, amplitude=AMPLITUDE,
                                            frequency=FREQUENCY, phase=trial, stop=hold_time(MID_SAMPLE) + 3e-9,
                                            held_at=hold_time(MID_SAMPLE) + HELD))
held = measure(log, "held")
slope = 2 * np.pi * FREQUENCY * AMPLITUDE
aperture = nominal_aperture + held / slope
phase = (phase_for(MID_SAMPLE, aperture) + np.degrees(MID_TARGET / AMPLITUDE)) % 360.0
print(f"aperture {aperture * 1e9:.3f} ns from the start of the clk pin's fall, phase {phase:.4f} degrees", file=sys.stderr)

# Convert
opposite = MID_SAMPLE + SAMPLES // 2
stop = (SAMPLES + 1) * PERIOD + 30e-9
log = wholecircuit.simulate(bench, "conversion",
                           CONVERSION.format(samples=SAMPLES, cycles=CYCLES, includes=INCLUDES, root=ROOT, vdd=vdd,
                                             vref=vref, amplitude=AMPLITUDE, frequency=FREQUENCY, phase=phase,
                                             stop=stop, mid_held_at=hold_time(MID_SAMPLE) + HELD,
                                             opposite_held_at=hold_time(opposite) + HELD,
                                             maximum_step=wholecircuit.TRANSIENT_CAP),
                           compare_cap)
codes = records.codes_at_eoc(records.read_wrdata(folder / "codes.txt"), vdd / 2)

# Drop the warm-up conversion, whose track phase found the boost capacitors empty
if codes.size < SAMPLES + 1:
    sys.exit(f"only {codes.size} conversions ended, {SAMPLES + 1} are needed")
record = codes[1:SAMPLES + 1]
(folder / "record_codes.txt").write_text("".join(f"{code}\n" for code in record))

# Convert the same input with the model at this corner
path, parameters, _ = model_parameters.extract(bench, driver_delay=cells_delay)
command = [str(MODEL), f"+model_parameters={path}", f"+codes={folder / 'model_codes.txt'}", f"+conversions={SAMPLES}",
           f"+cycles={CYCLES}", f"+record={SAMPLES}", f"+amplitude={AMPLITUDE}", f"+phase_degrees={phase}",
           f"+input_step_ns={MODEL_INPUT_STEP_NS}", f"+model_seed={MODEL_SEED}", "+warmup=1"]
print("run model", file=sys.stderr, flush=True)
done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
(folder / "model.log").write_text(done.stdout + done.stderr)
if done.returncode != 0 or f"model_conversions = {SAMPLES}" not in done.stdout:
    sys.exit(f"the model run failed; see {folder / 'model.log'}")
model = spectrum.read_record(folder / "model_codes.txt", expected=SAMPLES).astype(int)
difference = model - record
distance = np.abs(record - 511.5)
with (folder / "model_agreement.txt").open("w") as handle:
    handle.write("# sample transistor_code model_code difference distance_from_mid_scale\n")
    for index in np.argsort(distance):
        handle.write(f"{index + 1} {record[index]} {model[index]} {difference[index]} {distance[index]:.1f}\n")
near = distance < 256

# Weak codes near mid-scale
mismatches = 0
for name, conversion in (("mid", MID_SAMPLE), ("opposite", opposite)):
    held = measure(log, f"{name}_held")
    expected = 512 + int(np.floor(held / LSB))
    code = int(codes[conversion])
    mismatches += abs(code - expected)
    print(f"{name}_scale_held_lsb = {held / LSB:.4f}")
    print(f"{name}_scale_code = {code}")
    print(f"{name}_scale_expected = {expected}")
print(f"mid_scale_code_error = {mismatches}")

# Report
sndr = spectrum.sndr_db(record, CYCLES)
print(f"sndr_db = {sndr:.3f}")
print(f"sinad_db = {spectrum.sine_fit_sinad_db(record, CYCLES):.3f}")
print(f"sfdr_db = {spectrum.sfdr_db(record, CYCLES):.3f}")
print(f"enob_bits = {spectrum.enob(sndr):.3f}")
print(f"codes_at_zero = {int((record == 0).sum())}")
print(f"codes_at_full_scale = {int((record == 1023).sum())}")
print(f"code_min = {record.min()}")
print(f"code_max = {record.max()}")
print(f"top_min_mv = {1e3 * min(measure(log, 'topp_min'), measure(log, 'topn_min')):.2f}")
print(f"vdd_pp_mv = {1e3 * measure(log, 'vdd_pp'):.2f}")
print(f"vref_pp_mv = {1e3 * measure(log, 'vref_pp'):.2f}")
print(f"aperture_ns = {aperture * 1e9:.3f}")
print(f"compare_step_max_ps = {measure(log, 'compare_step_max_ps'):.3f}")
print(f"model_error_lsb = {np.max(np.abs(difference))}")
print(f"model_error_near_mid_scale_lsb = {np.max(np.abs(difference[near]))}")
print(f"model_error_far_from_mid_scale_lsb = {np.max(np.abs(difference[~near]))}")
print(f"model_mean_difference_lsb = {np.mean(difference):.3f}")
print(f"model_sinad_db = {spectrum.sine_fit_sinad_db(model, CYCLES):.3f}")
print(f"model_aperture_ns = {parameters['aperture_ns']:.3f}")
