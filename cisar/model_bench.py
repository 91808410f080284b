# ------------------------------------------------------------------
# model_bench.py  model bench: block runs, then SNDR and linearity
# ------------------------------------------------------------------

import os
import resource
import sys

import numpy as np

from cisar import model, spectrum
from cisar.blocks import SimulationError, simulate
from cisar.waveform import RecordError, print_figures

MISMATCH_DRAWS = 8       # fixed-seed DAC mismatch set
WAKES = 1000             # fixed-seed wakes of the trim search
RAMP_POINTS = 2**17
RAMP_OVERRANGE = 1.05    # the ramp runs past both end codes
GAIN_SPAN = 0.8          # DC inputs of the gain fit, in parts of vref
SEED = 1                 # noise and mismatch draws of a run without a sample seed


def ideal_steps(vref, bits):
    """Single-ended step of each bit of an ideal half, vref/4 for bit 8."""
    return vref / 2 * 2.0 ** np.arange(bits) / 2 ** bits


def gain_pct(converter, vref):
    """Slope of the noise-free DC transfer against the ideal one, less one."""
    lsb = 2 * vref / 1024
    vdiff = np.linspace(-GAIN_SPAN * vref, GAIN_SPAN * vref, 4001)
    codes = converter.convert(vref / 2 + vdiff / 2, vref / 2 - vdiff / 2)
    slope = np.polyfit(vdiff / lsb, codes, 1)[0]
    return float((slope - 1) * 100)


def sine_record(converter, vref, generator):
    """Codes of the coherent -0.5 dBFS sine, and its held values."""
    index = np.arange(model.SINE_POINTS)
    omega = 2 * np.pi * model.SINE_CYCLES / model.SINE_POINTS * model.SAMPLE_RATE
    time = index / model.SAMPLE_RATE
    half = model.sine_amplitude(vref) / 2
    vinp = vref / 2 + half * np.sin(omega * time)
    vinn = vref / 2 - half * np.sin(omega * time)
    slope_p = half * omega * np.cos(omega * time)
    period = model.clock_period()

    def pins(cycles):
        later = np.sin(omega * (time + cycles * period))
        return vref / 2 + half * later, vref / 2 - half * later

    codes = converter.convert(vinp, vinn, slope_p, -slope_p, generator, inputs=pins)
    held_p, held_n = converter.held(vinp, vinn, slope_p, -slope_p)
    return codes, held_p - held_n


def ramp_record(converter, vref, generator):
    vdiff = np.linspace(-RAMP_OVERRANGE * vref, RAMP_OVERRANGE * vref, RAMP_POINTS)
    return converter.convert(vref / 2 + vdiff / 2, vref / 2 - vdiff / 2, generator=generator)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VREF"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    except (KeyError, ValueError) as problem:
        print(f"model: {problem} is not set as a number, run through signoff", file=sys.stderr)
        return 1
    try:
        figures, table = run(folder, header, netlist, vref, kelvin, seed)
    except (SimulationError, RecordError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print("gain term     block run       %")
    for name, source, value in table:
        print(f"{name:13s} {source:15s} {value:+.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = float(usage.ru_utime + usage.ru_stime)
    print_figures(figures)
    return 0


def run(folder, header, netlist, vref, kelvin, seed):
    cells = model.DacCells(netlist)

    # ------------------------------------------------------------------
    # Block runs
    # ------------------------------------------------------------------

    # The DAC and kick runs need a trim code before the search is known;
    # the code only changes the comparator's input capacitance a little.
    # The kick run is the longest, so it starts with the two short runs.
    switch, leak, kick = simulate([model.switch_run(), model.leak_run(), model.kick_run(32)], folder, header, netlist)
    model.write_sampling_load(folder, cells, switch)
    dac, trim, sampling, noise = simulate(
        [model.dac_run(32), model.trim_run(model.TRIM_SEARCHES),
         model.sampling_run(vref), model.noise_run()],
        folder, header, netlist,
    )

    dac_figures = model.read_dac(dac, cells, vref)
    sampling_p, sampling_n, capacitance = model.read_sampling(sampling, vref)
    hold_leak = model.read_leak(leak, folder, capacitance)
    trips = model.read_trips(trim)
    strobe_kick = model.read_kick(kick)
    comparator_noise = noise.figure("input_noise_mv") * 1e-3
    ktc_noise = np.sqrt(model.BOLTZMANN * kelvin / capacitance)

    # ------------------------------------------------------------------
    # Wake trim
    # ------------------------------------------------------------------

    curve = model.TrimCurve.from_searches(trips)
    trim_code = int(model.wake_search(curve, 0.0, None, 1)[0])
    # The search runs on the trim run's curve; the conversions see the
    # trip point in the held DAC, which the kick run gives at code 32.
    held_shift = model.held_trip(trim, 0, trips[0], strobe_kick) - trips[0]
    trip = float(curve.trip(trim_code)) + held_shift

    generator = np.random.default_rng(seed)
    voted = curve.trip(model.wake_search(curve, comparator_noise, generator, WAKES, votes=3))
    single = curve.trip(model.wake_search(curve, comparator_noise, generator, WAKES, votes=1))

    # ------------------------------------------------------------------
    # Gain terms
    # ------------------------------------------------------------------

    ideal = ideal_steps(vref, cells.bits)
    top_bits = np.array([cells.side[bit] == "top" for bit in range(cells.bits)])

    def segment_ratio(steps, segment):
        return np.sum(steps[segment]) / np.sum(ideal[segment])

    attenuated = [ideal * segment_ratio(steps, top_bits) for steps in (dac_figures["steps_p"], dac_figures["steps_n"])]
    bridged = [
        ideal * np.where(top_bits, segment_ratio(steps, top_bits), segment_ratio(steps, ~top_bits))
        for steps in (dac_figures["steps_p"], dac_figures["steps_n"])
    ]

    def variant(weights=(ideal, ideal), sampling=(None, None), kickback=0.0, leak=None, trip=0.0, strobe_kick=None):
        return model.Converter(*weights, *sampling, trip, kickback=kickback, leak=leak, strobe_kick=strobe_kick)

    attenuation = gain_pct(variant(weights=attenuated), vref)
    table = [
        ("attenuation", "model_dac", attenuation),
        ("bridge", "model_dac", gain_pct(variant(weights=bridged), vref) - attenuation),
        ("sampling", "model_sampling", gain_pct(variant(sampling=(sampling_p, sampling_n)), vref)),
        ("kickback", "model_dac", gain_pct(variant(kickback=dac_figures["kickback"]), vref)),
        ("leakage", "model_leak", gain_pct(variant(leak=hold_leak), vref)),
        ("strobe_kick", "model_kick", gain_pct(variant(strobe_kick=strobe_kick), vref)),
    ]

    nominal = model.Converter(
        dac_figures["steps_p"], dac_figures["steps_n"], sampling_p, sampling_n, trip,
        kickback=dac_figures["kickback"], leak=hold_leak,
        comparator_noise=comparator_noise, ktc_noise=ktc_noise, strobe_kick=strobe_kick,
    )
    table.append(("model", "all of them", gain_pct(nominal, vref)))

    # ------------------------------------------------------------------
    # Sine and ramp over the mismatch set
    # ------------------------------------------------------------------

    # A header with mismatch has already drawn the DAC's capacitors in
    # the block runs, so the set then holds the nominal model alone.
    draws = 0 if model.header_has_mismatch(header) else MISMATCH_DRAWS
    sigma = model.cmim_sigma(header)
    converters = [nominal]
    for _ in range(draws):
        weights_p = dac_figures["dac_p"].with_mismatch(sigma, generator)
        weights_n = dac_figures["dac_n"].with_mismatch(sigma, generator)
        converters.append(model.Converter(
            weights_p, weights_n, sampling_p, sampling_n, trip,
            kickback=dac_figures["kickback"], leak=hold_leak,
            comparator_noise=comparator_noise, ktc_noise=ktc_noise, strobe_kick=strobe_kick,
        ))

    # the nominal model's records go out for the datasheet's plots
    sine = []
    linear = []
    for index, converter in enumerate(converters):
        codes, _ = sine_record(converter, vref, generator)
        ramp = ramp_record(converter, vref, generator)
        if index == 0:
            np.savetxt(os.path.join(folder, "model_sine.txt"), codes, fmt="%d")
            np.savetxt(os.path.join(folder, "model_ramp.txt"), ramp, fmt="%d")
        sine.append(spectrum.sndr(codes, model.SINE_CYCLES))
        linear.append(spectrum.linearity(ramp))
    worst = min(sine, key=lambda result: result["sndr_db"])

    # sampling alone: held values of the sine, without noise
    sampling_only = model.Converter(ideal, ideal, sampling_p, sampling_n, 0.0)
    _, held = sine_record(sampling_only, vref, None)
    half = model.sine_amplitude(vref) / 2
    inputs = np.linspace(vref / 2 - half, vref / 2 + half, 201)
    taus = np.concatenate([sampling_p.tau(inputs), sampling_n.tau(inputs)])

    figures = {
        "sndr_db": worst["sndr_db"],
        "enob": worst["enob"],
        "sndr_nominal_db": sine[0]["sndr_db"],
        "dnl_lsb": max(result["dnl_lsb"] for result in linear),
        "inl_lsb": max(result["inl_lsb"] for result in linear),
        "missing_codes": max(result["missing"] for result in linear),
        "mismatch_draws": draws,
        "tau_mean_ns": float(np.mean(taus) * 1e9),
        "tau_spread_ns": float((np.max(taus) - np.min(taus)) * 1e9),
        "sampling_thd_db": spectrum.thd(held, model.SINE_CYCLES),
        "sampling_fit_rms_uv": float(np.sqrt(np.mean(np.concatenate([sampling_p.residual, sampling_n.residual]) ** 2)) * 1e6),
        "sampling_cap_ff": capacitance * 1e15,
        "ktc_noise_mv": float(np.sqrt(2) * ktc_noise * 1e3),
        "comparator_noise_mv": comparator_noise * 1e3,
        "trim_code": trim_code,
        "trip_mv": trip * 1e3,
        "trim_step_mv": curve.step * 1e3,
        "trim_offset_vote_mv": float(np.max(np.abs(voted)) * 1e3),
        "trim_offset_single_mv": float(np.max(np.abs(single)) * 1e3),
        "trim_offset_vote_rms_mv": float(np.sqrt(np.mean(voted**2)) * 1e3),
        "trim_offset_single_rms_mv": float(np.sqrt(np.mean(single**2)) * 1e3),
        "kickback_ppm": dac_figures["kickback"] * 1e6,
        "strobe_kick_new_mv": float(np.max(np.abs(strobe_kick.new)) * 1e3),
        "strobe_kick_settled_mv": float(np.sum(np.abs(strobe_kick.settled)) * 1e3),
        "strobe_kick_fit_uv": strobe_kick.residual * 1e6,
        "held_trip_shift_mv": held_shift * 1e3,
    }
    for name, _, value in table:
        figures[f"gain_{name}_pct"] = value
    return figures, table


if __name__ == "__main__":
    sys.exit(main())
