"""Block benches that give the real-number model its parameters"""

import math
import sys

import numpy as np

from . import records
from .benchkit import BITS, ROOT, measure

LSB = 1.8 / 1024
BOLTZMANN = 1.380649e-23
UNIT_CAPACITANCE_NOTE = "cap_cmim 2.0 by 2.0 um, as the array's units"

# Weights from the small-signal gain of vref to the held top plates
# Weights taken from large steps would fold the voltage dependence of the
# switch and comparator capacitance into the bits. In a compare both plates
# sit at the same level, where only the capacitor ratios count. Each bit is
# switched on one side alone, because a bit also moves the other side's top
# plate by about 0.15 % of its step, and the weight is the difference.
WEIGHT_LEVEL = 0.45
RAIL_FRACTION = 0.2
WEIGHT_FREQUENCY = 10e6

# Transient runs power up from zero, because the operating point with the
# boost capacitors fails at ss_cold in some mismatch samples. The first hold
# precharges the boost capacitors, and the hold rails need four periods to
# reach their level, so the settling run uses the hold from 405 ns on.
# MSB steps in that hold, p side first, then both plates leak near ground
# until the next track phase at 480 ns.
MSB_STEP = {"p": 412.0, "n": 420.0}
SETTLING_LAGS = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)
LEAK_FROM = 435.0
LEAK_TO = 475.0

# Switch run: hold edges 1 to 12 of the 61/128 tone
# The run ends with the track window (ns into each period) after the last
# hold edge, where the switch resistance is read.
SWITCH_SAMPLES = 12
PERIOD = 100.0
TONE = 61 / 128 * 10e6
TONE_AMPLITUDE = 0.9
HELD_AFTER = 3.0
TRACK_WINDOW = (90.0, 4.0)

# Kit-cell logic run to the fourth forced decision of its stimulus
# Bit 8, the first decision, has the longest delay at every corner.
LOGIC_STOP = 42.5e-9

# Comparator runs
# The last compares of a conversion meet a common mode near 0 V (down to
# -6 mV on the lowest plates at ff_cold), so the offset is searched below
# 0.02 V too. The offset shift stays defined between 0.45 and 0.02 V.
OFFSET_LEVELS = (0.45, 0.225, 0.1125, 0.02, 0.0, -0.01)
SHIFT_LEVELS = (0.45, 0.02)
TIMING_LEVELS = (0.45, 0.02)
SEARCH_WINDOW = 0.04
SEARCH_STEPS = 11
FAST_OVERDRIVE = 10e-3
SLOW_OVERDRIVE = 0.3e-3

# The top-plate routes come from the top level, so that the weights and Cp/Ct
# see the same wire estimate as the whole-circuit benches.
FRONT_END = f'.include "{ROOT}/circuits/sar_adc.spice"\n' + """xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xbuffer clk clks clksb vdd 0 clock_buffer
xswitchp vinp topp clks clksb vdd 0 bootstrap_switch
xswitchn vinn topn clks clksb vdd 0 bootstrap_switch
xcomparator topp topn 0 outp outn vdd 0 comparator
xroutes topp topn 0 top_plate_routes
cloadp outp 0 10f
cloadn outn 0 10f
clogicclks clks 0 30f
clogicclksb clksb 0 10f
xvdddecap vdd 0 vdd_decap
xrefdecap vref 0 ref_decap
"""

WEIGHTS = """* array weights by small signal, both switches off
{includes}
{front_end}
vclock clk 0 0
xinput vinp vinn 0 dc_input cm=0.45 difference=0
xdac topp topn {switches} vref 0 sar_dac
{sources}
* Hold the top plates at the level of a compare. The 10 Mohm bias sets the
* operating point against the switch leakage, and at 10 MHz it scales the
* in-phase gain by less than 1e-6.
vhold hold 0 {level}
rholdp topp hold 10meg
rholdn topn hold 10meg
* Hold both switches' rails at the pump's level. Without a clock the rails
* have no operating point of their own, and at -40 C a mismatch sample found
* one that left a held switch partly on and moved its side's weights by up to
* 6 LSB.
vrailp xswitchp.vneg 0 {rail}
vrailn xswitchn.vneg 0 {rail}
* one unit alone
xunit unit 0 cap_cmim w=2u l=2u
vunit unit 0 dc 0 ac 1
.control
{runs}
.endc
.end
"""

SETTLING = """* MSB steps of the array, settling and hold leakage
{includes}
{front_end}
xclock clk 0 clock_source level={vdd} period=100n high=25n delay=-20n
xinput vinp vinn 0 dc_input cm=0.45 difference=0
xdac topp topn {switches} vref 0 sar_dac
{drivers}
* The comparator clock is tied low, so no decision limits the step. The hold
* rails need reltol 1e-4: at 1e-3 and a 0.1 ns cap the rail read 1.8 mV
* higher at fast devices and 125 C, and the leak rate 2 % higher.
.option method=trap reltol=1e-4
.control
save v(topp) v(topn) v(vref) v(swp{msb}) v(swn{msb})
tran 0.05n {stop}n 0 0.5n uic
{measures}
.endc
.end
"""

SWITCH = """* switch held value over the input range at the test tone
{includes}
{front_end}
xclock clk 0 clock_source level={vdd} period=100n high=25n delay=-20n
xinput vinp vinn 0 sine_input cm=0.45 amplitude={amplitude} freq={tone}
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 sar_dac
.control
save v(clks) v(vinp) v(vinn) v(topp) v(topn) v(xinput.rawp) v(xswitchp.gate) v(xswitchn.gate)
* Cap the step at 1 ns, as switch_thd does; gear resolves the edges itself.
tran 0.1n {stop}n 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(clks) v(vinp) v(vinn) v(topp) v(topn) v(xinput.rawp) v(xswitchp.gate) v(xswitchn.gate)
.endc
.end
"""

COMPARATOR = """* comparator offset against common mode, decision and loop times
{includes}
.param cm=0.45 difference=0
.csparam decision_level={{vdd/2}}
xsupply vdd 0 supply_source level={vdd}
xinput topp topn 0 dc_input cm={{cm}} difference={{difference}}
xenable en 0 clock_source level={vdd} delay=1n high=2u period=4u
xloadp topp 0 cap_cmim w=46.5u l=46.5u
xloadn topn 0 cap_cmim w=46.5u l=46.5u
xcomparator topp topn clkc outp outn vdd 0 comparator
xtimer outp outn en ready clkc vdd 0 compare_timer
cflopp outp 0 10f
cflopn outn 0 10f
.nodeset v(clkc)=0
.control
let window = {window}
let steps = {steps}
let resolution = 2*window/2^steps
let margin = window - 2*resolution
let middles = 0*unitvec(steps)
let firsts = 0*unitvec(steps)
let scores = 0*unitvec(steps)
let low = 0
let high = 0
let step = 0
let middle = 0
let plus = 0
let minus = 0
let lead = 0
let score = 0
let known = 0
let edge_low = 0
let edge_high = 0
let found = 0
foreach level {levels}
  alterparam cm=$level
  alterparam difference=0
  reset
  save v(vdd) v(clkc) v(outp) v(outn) v(xcomparator.latp) v(xcomparator.latn)
  stop when v(outp) > $&decision_level
  stop when v(outn) > $&decision_level

  * first decisions, each run stopped at an output edge
  let low = -window
  let high = window
  let step = 0
  while step < steps
    let middle = (low + high)/2
    let plus = $level + middle/2
    let minus = $level - middle/2
    alter v.xinput.vplus dc = $&plus
    alter v.xinput.vminus dc = $&minus
    tran 20p 8n 0 20p
    let last = length(time) - 1
    let lead = 0
    if v(outp)[last] > decision_level
      let lead = 1
    end
    if v(outn)[last] > decision_level
      let lead = -1
    end
    if lead = 0
      let half = 0.5*mean(v(vdd))
      meas tran first when v(clkc)=$&half rise=1
      let balance = v(outp) - v(outn)
      let latch = v(xcomparator.latp) - v(xcomparator.latn)
      meas tran area integ balance from=$&first to=8n
      meas tran final find latch at=8n
      let lead = area + 1e-10*final
    end
    let middles[step] = middle
    let scores[step] = 0
    if lead > 0
      let firsts[step] = 1
      let high = middle
    else
      let firsts[step] = -1
      let low = middle
    end
    let step = step + 1
  end

  * full 8 ns at each bracket edge, as in the comparator_offset bench
  let edge_low = -window
  let edge_high = window
  foreach side -1 1
    let step = steps - 1
    while step >= 0
      if firsts[step] = $side
        let middle = middles[step]
        alterparam difference=$&middle
        reset
        save v(vdd) v(clkc) v(outp) v(outn) v(xcomparator.latp) v(xcomparator.latn)
        tran 20p 8n 0 20p
        let half = 0.5*mean(v(vdd))
        meas tran first when v(clkc)=$&half rise=1
        let balance = v(outp) - v(outn)
        let latch = v(xcomparator.latp) - v(xcomparator.latn)
        meas tran area integ balance from=$&first to=8n
        meas tran final find latch at=8n
        let score = area + 1e-10*final
        let scores[step] = score
        let opposite = vecmax(v(outp))
        if $side > 0
          let opposite = vecmax(v(outn))
        end
        if score*($side) > 0 & opposite < decision_level
          if $side < 0
            let edge_low = middle
          else
            let edge_high = middle
          end
          break
        end
      end
      let step = step - 1
    end
  end

  * bisection on the full score
  let low = -window
  let high = window
  let step = 0
  while step < steps
    let middle = (low + high)/2
    let score = 0
    if middle <= edge_low
      let score = -1
    end
    if middle >= edge_high
      let score = 1
    end
    let known = 0
    while known < steps
      if scores[known] <> 0 & middles[known] = middle
        let score = scores[known]
      end
      let known = known + 1
    end
    if score = 0
      alterparam difference=$&middle
      reset
      save v(vdd) v(clkc) v(outp) v(outn) v(xcomparator.latp) v(xcomparator.latn)
      tran 20p 8n 0 20p
      let half = 0.5*mean(v(vdd))
      meas tran first when v(clkc)=$&half rise=1
      let balance = v(outp) - v(outn)
      let latch = v(xcomparator.latp) - v(xcomparator.latn)
      meas tran area integ balance from=$&first to=8n
      meas tran final find latch at=8n
      let score = area + 1e-10*final
    end
    if score > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let found = (low + high)/2
  if abs(found) > margin
    echo "offset at $level V outside the search window"
    quit 1
  end
  echo "offset_at_$level = $&found"
end
.endc
.end
"""

TIMING = """* comparator decision and loop times at cm {cm}, overdrive {overdrive}
{includes}
xsupply vdd 0 supply_source level={vdd}
xinput topp topn 0 dc_input cm={cm} difference={difference}
xenable en 0 clock_source level={vdd} delay=1n high=2u period=4u
xloadp topp 0 cap_cmim w=46.5u l=46.5u
xloadn topn 0 cap_cmim w=46.5u l=46.5u
xcomparator topp topn clkc outp outn vdd 0 comparator
xtimer outp outn en ready clkc vdd 0 compare_timer
cflopp outp 0 10f
cflopn outn 0 10f
.nodeset v(clkc)=0
.control
save v(vdd) v(clkc) v(ready)
tran 20p 16n 0 20p
let half = 0.5*mean(v(vdd))
meas tran first when v(clkc)=$&half rise=1
meas tran decided when v(ready)=$&half fall=1
meas tran released when v(ready)=$&half rise=1 td=$&decided
meas tran next when v(clkc)=$&half rise=2
let decision_ns = 1e9*(decided - first)
let reset_ns = 1e9*(released - decided)
let timer_ns = 1e9*(next - released)
echo "decision_ns = $&decision_ns"
echo "reset_ns = $&reset_ns"
echo "timer_ns = $&timer_ns"
.endc
.end
"""


def _array_switches():
    return " ".join([f"swp{bit}" for bit in range(BITS - 1, -1, -1)] + [f"swn{bit}" for bit in range(BITS - 1, -1, -1)])


def _weights_deck(bench):
    sources = [f"v{side}{bit} sw{side}{bit} 0 0" for side in "pn" for bit in range(BITS)]
    runs = []
    for state in [None] + [f"{side}{bit}" for side in "pn" for bit in range(BITS)]:
        if state:
            runs.append(f"alter v{state} dc = {bench.vdd}")
        runs.append(f"ac lin 1 {WEIGHT_FREQUENCY} {WEIGHT_FREQUENCY}")
        name = state or "none"
        runs.append(f"let gain_p_{name} = real(v(topp)/v(vref))")
        runs.append(f"let gain_n_{name} = real(v(topn)/v(vref))")
        runs.append(f"print gain_p_{name} gain_n_{name}")
        if state:
            runs.append(f"alter v{state} dc = 0")
        else:
            runs.append(f"let unit_f = abs(imag(i(vunit)))/(2*pi*{WEIGHT_FREQUENCY})")
            runs.append("print unit_f")
            runs.append("op")
            runs.append("let held_level_p = v(topp)")
            runs.append("print held_level_p")
    front_end = FRONT_END.format(vdd=bench.vdd, vref=bench.vref).replace("reference_source", "reference_source small_signal=1")
    return WEIGHTS.format(includes=bench.includes, front_end=front_end,
                          switches=_array_switches(), sources="\n".join(sources), level=WEIGHT_LEVEL,
                          rail=-RAIL_FRACTION * bench.vdd, runs="\n".join(runs))


def _settling_deck(bench):
    msb = BITS - 1
    drivers = [f"v{side}{bit} sw{side}{bit} 0 0" for side in "pn" for bit in range(msb)]
    measures = []
    for side in "pn":
        name = f"{side}{msb}"
        drivers.append(f"xwindow{name} window{name} 0 clock_source level={bench.vdd} period=1u high=900n "
                       f"delay={MSB_STEP[side]}n")
        drivers.append(f"xfirst{name} windowb{name} window{name} vdd 0 sg13g2_inv_1")
        drivers.append(f"xsecond{name} sw{name} windowb{name} vdd 0 sg13g2_inv_1")
        measures.append(f"meas tran edge_{name} when v(sw{name})={bench.vdd / 2} rise=1")
        measures.append(f"let at = edge_{name} - 0.2n")
        measures.append(f"meas tran before_{name} find v(top{side}) at=$&at")
        measures.append(f"let at = edge_{name} + 7.5n")
        measures.append(f"meas tran after_{name} find v(top{side}) at=$&at")
        for index, lag in enumerate(SETTLING_LAGS):
            measures.append(f"let at = edge_{name} + {lag}n")
            measures.append(f"meas tran lag{index}_{name} find v(top{side}) at=$&at")
            measures.append(f"let residual{index}_{name} = (lag{index}_{name} - after_{name})"
                            f"/(before_{name} - after_{name})")
            measures.append(f"print residual{index}_{name}")
        measures.append(f"meas tran leak_start_{side} find v(top{side}) at={LEAK_FROM}n")
        measures.append(f"meas tran leak_end_{side} find v(top{side}) at={LEAK_TO}n")
        measures.append(f"let leak_rate_{side} = (leak_end_{side} - leak_start_{side})"
                        f"/({LEAK_TO - LEAK_FROM}*(0.45 - leak_start_{side}))")
        measures.append(f"print leak_rate_{side} leak_start_{side}")
    return SETTLING.format(includes=bench.includes, front_end=FRONT_END.format(vdd=bench.vdd, vref=bench.vref),
                           vdd=bench.vdd, switches=_array_switches(), drivers="\n".join(drivers), msb=msb,
                           stop=LEAK_TO + 3, measures="\n".join(measures))


def top_plate_figures(switched_p, switched_n, unit):
    """Cp of each side, Cp/Ct and the full scale, from each side's summed own-side gains (511/512 of Ct over the plate)."""
    if min(switched_p, switched_n) <= 0 or unit <= 0:
        raise ValueError("the switched shares and the unit capacitance must be positive")
    array_f = 512 * unit
    ratio_p = (2 ** BITS - 1) / switched_p - 1
    ratio_n = (2 ** BITS - 1) / switched_n - 1
    ratio = 0.5 * (ratio_p + ratio_n)
    return {"cp_p_ff": ratio_p * array_f * 1e15, "cp_n_ff": ratio_n * array_f * 1e15,
            "cp_over_ct_p_pct": 100 * ratio_p, "cp_over_ct_n_pct": 100 * ratio_n, "cp_over_ct_pct": 100 * ratio,
            "cp_p_minus_n_ff": (ratio_p - ratio_n) * array_f * 1e15,
            "cp_difference_ff": abs(ratio_p - ratio_n) * array_f * 1e15,
            "full_scale_vpp": 1.8 / (1 + ratio)}


def weights(bench):
    """Weights of both sides in differential LSB, kT/C, and the top-plate figures of each side."""
    log = bench.simulate("weights", _weights_deck(bench))
    parameters = {}
    other = {"p": "n", "n": "p"}
    cross = []
    switched = {"p": 0.0, "n": 0.0}
    for side in "pn":
        for bit in range(BITS):
            own = measure(log, f"gain_{side}_none") - measure(log, f"gain_{side}_{side}{bit}")
            coupled = measure(log, f"gain_{other[side]}_none") - measure(log, f"gain_{other[side]}_{side}{bit}")
            parameters[f"weight_{side}{bit}"] = 512 * (own - coupled)
            cross.append(coupled / own)
            switched[side] += 512 * own
    unit = measure(log, "unit_f")
    total = (2 ** BITS - 1) * unit * 512 / switched["p"]
    parameters["ktc_rms_v"] = math.sqrt(2 * BOLTZMANN * (bench.temp + 273.15) / total)
    figures = {"top_plate_pf": total * 1e12, "cross_coupling_pct": 100 * max(cross),
               "weights_level_v": measure(log, "held_level_p")}
    figures.update(top_plate_figures(switched["p"], switched["n"], unit))
    return parameters, figures


def array(bench):
    """Weights, the MSB settling residuals, hold leakage and kT/C."""
    parameters, figures = weights(bench)

    log = bench.simulate("settling", _settling_deck(bench))
    for index, lag in enumerate(SETTLING_LAGS):
        parameters[f"settling_lag{index}_ns"] = lag
        parameters[f"settling_residual{index}"] = 0.5 * (measure(log, f"residual{index}_p{BITS - 1}")
                                                         + measure(log, f"residual{index}_n{BITS - 1}"))
    parameters["leak_rate_per_ns"] = 0.5 * (measure(log, "leak_rate_p") + measure(log, "leak_rate_n"))
    figures["leak_level_v"] = 0.5 * (measure(log, "leak_start_p") + measure(log, "leak_start_n"))
    return parameters, figures


def _fit_held(times, held, common):
    """Held difference against the source difference at the aperture: offset, gain, square and cube terms."""
    omega = 2 * math.pi * TONE
    aperture = 0.0
    for _ in range(4):
        source = TONE_AMPLITUDE * np.sin(omega * (times + aperture))
        slope = TONE_AMPLITUDE * omega * np.cos(omega * (times + aperture))
        basis = np.column_stack([np.ones_like(source), source, slope, source ** 2, source ** 3])
        solution, *_ = np.linalg.lstsq(basis, held, rcond=None)
        aperture += solution[2] / solution[1]
    source = TONE_AMPLITUDE * np.sin(omega * (times + aperture))
    basis = np.column_stack([np.ones_like(source), source, source ** 2, source ** 3])
    solution, *_ = np.linalg.lstsq(basis, held, rcond=None)
    residual = held - basis @ solution
    return aperture, solution, float(np.max(np.abs(residual))), float(np.mean(common) - 0.45)


def _delay(edges, fall, name):
    edge = records.first_after(edges, fall, fall + 5e-9)
    if edge is None:
        sys.exit(f"{name} has no falling edge within 5 ns of the clk fall at {fall * 1e9:.1f} ns")
    return edge - fall


def switch(bench, top_plate_pf):
    """Aperture, clock-buffer delay and held value of the switch over the input range."""
    stop = (SWITCH_SAMPLES + 1) * PERIOD + TRACK_WINDOW[1]
    bench.simulate("switch", SWITCH.format(includes=bench.includes,
                                           front_end=FRONT_END.format(vdd=bench.vdd, vref=bench.vref),
                                           vdd=bench.vdd, amplitude=TONE_AMPLITUDE, tone=TONE, stop=stop))
    columns = records.read_wrdata(bench.folder / "switch.txt")
    time = columns["time"]
    falls = 5e-9 + PERIOD * 1e-9 * np.arange(1, SWITCH_SAMPLES + 1)
    held = np.array([records.value_at(time, columns["v(topp)"] - columns["v(topn)"], fall + HELD_AFTER * 1e-9)
                     for fall in falls])
    common = np.array([records.value_at(time, 0.5 * (columns["v(topp)"] + columns["v(topn)"]), fall + HELD_AFTER * 1e-9)
                       for fall in falls])
    aperture, (offset, gain, square, cube), worst_residual, cm_shift = _fit_held(falls, held, common)

    # Clock buffer and switch gate, against the start of the clk pin's fall
    buffer_edges = records.crossings(time, columns["v(clks)"], bench.vdd / 2, "fall")
    buffer_delays = [_delay(buffer_edges, fall, "clks") for fall in falls]
    gate_edges = []
    for side in "pn":
        overdrive = columns[f"v(xswitch{side}.gate)"] - columns[f"v(vin{side})"]
        crossings = records.crossings(time, overdrive, 0.5, "fall")
        gate_edges += [_delay(crossings, fall, f"the {side} switch gate") for fall in falls]

    # Track resistance near the largest slope of the last track phases
    source = columns["v(xinput.rawp)"]
    current = (source - columns["v(vinp)"]) / 50.0
    phase = np.mod(time, PERIOD * 1e-9)
    window = (phase > TRACK_WINDOW[0] * 1e-9) | (phase < TRACK_WINDOW[1] * 1e-9)
    strong = (np.abs(current) > 2e-5) & window & (time > PERIOD * 1e-9)
    if strong.sum() < 10:
        sys.exit("the switch run holds too few track points to read the switch resistance")
    resistance = float(np.median((columns["v(vinp)"][strong] - columns["v(topp)"][strong]) / current[strong]))

    parameters = {"aperture_ns": aperture * 1e9, "clock_delay_ns": float(np.mean(buffer_delays)) * 1e9,
                  "held_offset_v": offset, "held_gain": gain, "held_square_per_v": square,
                  "held_cube_per_v2": cube, "held_cm_shift_v": cm_shift}
    harmonic2 = abs(square) * TONE_AMPLITUDE ** 2 / (2 * math.sqrt(2))
    harmonic3 = abs(cube) * TONE_AMPLITUDE ** 3 / (4 * math.sqrt(2))
    figures = {"gate_off_ns": float(np.mean(gate_edges)) * 1e9, "switch_resistance_ohm": resistance,
               "tracking_lag_ns_estimate": (50.0 + resistance) * top_plate_pf * 1e-3,
               "held_fit_residual_lsb": worst_residual / LSB,
               "switch_distortion_lsb": math.hypot(harmonic2, harmonic3) / LSB}
    return parameters, figures


def comparator(bench):
    """Offset at the step common modes, decision time against overdrive, reset and timer delays."""
    levels = " ".join(str(level) for level in OFFSET_LEVELS)
    log = bench.simulate("comparator_offset", COMPARATOR.format(includes=bench.includes, vdd=bench.vdd,
                                                                window=SEARCH_WINDOW, steps=SEARCH_STEPS,
                                                                levels=levels))
    parameters = {}
    offsets = []
    for index, level in enumerate(OFFSET_LEVELS):
        value = measure(log, f"offset_at_{level}")
        offsets.append(value)
        parameters[f"offset_cm{index}_v"] = level
        parameters[f"offset{index}_v"] = value

    # Decision time at a fast and a slow overdrive, at both ends of the common mode
    names = {0.45: "high", 0.02: "low"}
    resets = []
    timers = []
    for level in TIMING_LEVELS:
        offset = offsets[OFFSET_LEVELS.index(level)]
        times = {}
        for label, overdrive in (("fast", FAST_OVERDRIVE), ("slow", SLOW_OVERDRIVE)):
            run = bench.simulate(f"timing_{names[level]}_{label}",
                                 TIMING.format(includes=bench.includes, vdd=bench.vdd, cm=level,
                                               overdrive=overdrive, difference=offset + overdrive))
            times[label] = measure(run, "decision_ns")
            resets.append(measure(run, "reset_ns"))
            timers.append(measure(run, "timer_ns"))
        tau = (times["slow"] - times["fast"]) / math.log(FAST_OVERDRIVE / SLOW_OVERDRIVE)
        if tau <= 0:
            sys.exit(f"the decision at {level} V is not slower at the smaller overdrive")
        parameters[f"decision_{names[level]}_cm_v"] = level
        parameters[f"decision_tau_{names[level]}_ns"] = tau
        parameters[f"decision_base_{names[level]}_ns"] = times["fast"] + tau * math.log(FAST_OVERDRIVE / 1e-3)
    parameters["reset_time_ns"] = max(resets)
    parameters["timer_delay_ns"] = min(timers)
    high, low = (offsets[OFFSET_LEVELS.index(level)] for level in SHIFT_LEVELS)
    figures = {"offset_045_mv": 1e3 * high, "offset_shift_mv": 1e3 * (low - high),
               "offset_shift_0v_mv": 1e3 * (offsets[OFFSET_LEVELS.index(0.0)] - high),
               "offset_shift_minus_10mv_mv": 1e3 * (offsets[OFFSET_LEVELS.index(-0.01)] - high)}
    return parameters, figures


def comparator_noise(bench):
    """Input-referred noise, a .noise estimate of the preamplifier and the latch input pair at their bias."""
    text = (ROOT / "benches/comparator_noise.spice").read_text()
    text = text.replace(".include sources.spice", bench.includes).replace(".include ../circuits/comparator.spice", "")
    log = bench.simulate("comparator_noise", text)
    noise = measure(log, "noise_mv_rms_estimate")
    return {"noise_rms_v": noise * 1e-3}, {}


def logic_delay(bench, driver_delay=None):
    """Falling ready to the driver input through the kit cells of sar_logic, run here unless the caller gives it in s."""
    if driver_delay is None:
        driver_delay = bench.driver_delay("cells", ROOT / "build/logic/sar_logic_cells.spice", stop=LOGIC_STOP)
    elif not 0 < driver_delay < 5e-9:
        sys.exit(f"the given logic delay of {driver_delay} s is not a driver delay")
    return {"logic_delay_ns": driver_delay * 1e9}, {}


def extract(bench, driver_delay=None):
    """Run every block bench of the model and write its parameter file.

    driver_delay, in s, is the caller's own Bench.driver_delay of the kit cells at this corner and sample, which
    then takes the place of the logic run.
    """
    parameters = {}
    figures = {}
    for step in (array, comparator, comparator_noise):
        found, printed = step(bench)
        parameters.update(found)
        figures.update(printed)
    found, printed = logic_delay(bench, driver_delay)
    parameters.update(found)
    figures.update(printed)
    found, printed = switch(bench, figures["top_plate_pf"])
    parameters.update(found)
    figures.update(printed)
    path = bench.folder / "model_parameters.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    print(f"model parameters written to {path}", file=sys.stderr, flush=True)
    return path, parameters, figures
