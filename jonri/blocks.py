"""The model's parameters from block decks: the OTA alone, the passive network, the comparator and the DAC."""

import math

import numpy as np

from jonri import measure, model, offsets
from jonri.decks import DECKS, complex_columns

DAC_LEVEL = 0.2

# The transconductor's excess phase is fitted over the loop's band, and its real part must stay
# flat there for a single pole to describe it.
FIT_BAND = (1e6, 100e6)
FLATNESS = 0.03

# the state stays within the specification's 350 mV, and the static terms are fitted a little wider
STATIC_SPAN = 0.4

CLOCK_PERIOD = 5e-9

# The step's arrival is searched from 0.5 ns before the clock source's edge to 2 ns after it. Ten
# halvings leave 2.4 ps, in which the state moves by under 0.1 mV.
APERTURE_BRACKET = (-0.5e-9, 2.0e-9)
APERTURE_STEPS = 10


def lowest(frequency, values):
    if frequency[0] > 2e6:
        raise measure.MeasureError(f"the AC sweep starts at {frequency[0]:g} Hz, above 2 MHz")
    return values[0], 2 * math.pi * frequency[0]


def two_port(frequency, y11, y12, y21, y22, y_load):
    """The transconductor from the OTA's differential admittances, per side.

    Y11 = s (Cgs + Cgd), Y12 = s Cgd, Y21 = -gm/(1 + s tau) + s Cgd, Y22 = g_out + s (Cout + Cgd),
    and the loads' admittance s Cload.
    """
    y11_low, omega = lowest(frequency, y11)
    c_gd = float(lowest(frequency, y12)[0].imag / omega)
    c_gs = float(y11_low.imag / omega) - c_gd
    gm = -float(lowest(frequency, y21)[0].real)
    g_out = float(lowest(frequency, y22)[0].real)
    c_out = float(lowest(frequency, y22)[0].imag / omega) - c_gd
    c_load = float(lowest(frequency, y_load)[0].imag / omega)
    if not gm > 0:
        raise measure.MeasureError(f"Re Y21 = {-gm:g} S: the OTA does not deliver current against its input")
    if not g_out > 0:
        raise measure.MeasureError(f"Re Y22 = {g_out:g} S: the OTA's differential output conductance is not positive")
    for name, value in (("Cgd", c_gd), ("Cgs", c_gs), ("Cout", c_out), ("Cload", c_load)):
        if not value > 0:
            raise measure.MeasureError(f"{name} = {value:g} F is not positive")

    # -gm/(1 + s tau) + s Cgd = -gm + s (gm tau + Cgd) while omega tau << 1
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if np.count_nonzero(band) < 8:
        raise measure.MeasureError("too few AC points between 1 and 100 MHz")
    omega_band = 2 * np.pi * frequency[band]
    excess = y21[band].imag - omega_band * c_gd
    tau_gm = float(np.dot(omega_band, excess) / np.dot(omega_band, omega_band) / gm)
    if not tau_gm >= 0:
        raise measure.MeasureError(f"the transconductance leads its input (tau {tau_gm:g} s)")
    droop = float(np.max(np.abs(y21[band].real / -gm - 1)))
    if droop > FLATNESS:
        raise measure.MeasureError(f"Re Y21 moves by {droop:.1%} up to 100 MHz, more than one pole describes")
    return dict(gm=gm, g_out=g_out, tau_gm=tau_gm, c_gs=c_gs, c_gd=c_gd, c_out=c_out, c_load=c_load)


def passives(frequency, y_vv, y_vu, y_vo, y_oo, feedback_resistor=False):
    """Rin, Rdac, Cf, the capacitance at both ends of Cf and any Rfb from the network's admittances.

    Y_vu = -1/Rin, Y_vo = 1/Rfb + s Cf (both run to the opposite output),
    Y_vv = 1/Rin + 1/Rdac + 1/Rfb + s (Cvg + Cf) and Y_oo = 1/Rfb + s (Cnet_out + Cf).
    """
    y_vu_low, omega = lowest(frequency, y_vu)
    y_vo_low = lowest(frequency, y_vo)[0]
    y_vv_low = lowest(frequency, y_vv)[0]
    y_oo_low = lowest(frequency, y_oo)[0]
    r_in = -1 / float(y_vu_low.real)
    c_f = float(y_vo_low.imag / omega)
    g_feedback = float(y_vo_low.real)
    if not r_in > 0:
        raise measure.MeasureError(f"Rin = {r_in:g} Ohm: the input does not drive the virtual ground")
    if not c_f > 0:
        raise measure.MeasureError(f"Cf = {c_f:g} F: the feedback capacitor does not reach the opposite output")

    # Without a feedback resistor, what conducts across Cf at the lowest frequency is its own loss.
    if feedback_resistor and not g_feedback > 0:
        raise measure.MeasureError(f"the feedback resistor's conductance is {g_feedback:g} S")
    if not feedback_resistor and abs(g_feedback) > 1e-3 / r_in:
        raise measure.MeasureError(f"{g_feedback:g} S across Cf, where the network has no feedback resistor")
    g_dac = float(y_vv_low.real) - 1 / r_in - (g_feedback if feedback_resistor else 0.0)
    if not g_dac > 0:
        raise measure.MeasureError(f"the DAC resistor's conductance is {g_dac:g} S")
    c_vg = float(y_vv_low.imag / omega) - c_f
    if not c_vg >= 0:
        raise measure.MeasureError(f"Cvg = {c_vg:g} F is negative")
    # The drawn network's wiring loads the outputs too (about 45 fF, 9% of the next stage's 0.5 pF).
    c_out_network = float(y_oo_low.imag / omega) - c_f
    if not c_out_network > -1e-3 * c_f:
        raise measure.MeasureError(f"the network's output capacitance is {c_out_network:g} F")
    values = dict(r_in=r_in, r_dac=1 / g_dac, c_f=c_f, c_vg=c_vg, c_out_network=c_out_network)
    if feedback_resistor:
        values["r_feedback"] = 1 / g_feedback
    return values


def charge_path(frequency, y_vs, r_dac):
    """The capacitance across each DAC resistor, from the current that the switch nodes drive into the
    virtual grounds.

    Y_vs = -(1/Rdac + s Cdac) at the lowest frequency, the switch's on-resistance in Rdac. Cdac is then
    the charge that a step of the switch node moves beyond the resistor's own current.
    """
    y_low, omega = lowest(frequency, y_vs)
    if not y_low.real < 0:
        raise measure.MeasureError(f"Re Yvs = {-y_low.real:g} S: the DAC reference does not drive the virtual ground")
    r_transfer = -1 / float(y_low.real)
    # The switch carries the DAC's DC current, so its small-signal resistance seen from the reference
    # is not that seen from the virtual ground: 37 Ohm (0.7%) less at tt, 241 Ohm (4.8%) at ss, where
    # the switch is weakest. A wrong path, such as the other resistor or two in series, is far beyond.
    if abs(r_transfer / r_dac - 1) > 0.1:
        raise measure.MeasureError(f"the DAC reference reaches the virtual ground through {r_transfer:.1f} Ohm, "
                                   f"and the virtual ground's own admittance gives {r_dac:.1f} Ohm")
    c_dac = -float(y_low.imag) / omega
    return c_dac


def static_terms(e, y, a0, span=STATIC_SPAN):
    """The terms of e = offset + k1 y + k2 y^2 + ... + k5 y^5 over |y| < SPAN, and the DC gain 1/k1.

    The fifth order is needed because the cubic alone, fitted up to the state's 350 mV, puts HD3 at a
    200 mV output 2 to 3 dB above the transistors'.
    """
    inside = np.abs(y) <= span + 1e-9
    if np.count_nonzero(inside) < 12:
        raise measure.MeasureError("too few DC points for the static terms")
    if np.ptp(y[inside]) < span:
        raise measure.MeasureError(f"the DC sweep moved the output by {np.ptp(y) * 1e3:.1f} mV only")
    k5, k4, k3, k2, k1, offset = (float(value) for value in np.polyfit(y[inside], e[inside], 5))
    if not 0.5 < k1 * a0 < 2:
        raise measure.MeasureError(f"DC slope 1/{1 / k1:.1f} disagrees with A0 = {a0:.1f} from the AC bench")
    return dict(offset=offset, k2=k2, k3=k3, k4=k4, k5=k5), 1 / k1


def noise_terms(frequency, density, high=10e6):
    """White and flicker terms of the input noise, S = white + flicker / f, up to HIGH."""
    band = frequency <= high
    if np.count_nonzero(band) < 4:
        raise measure.MeasureError("too few noise points below 10 MHz")
    if np.any(density[band] <= 0):
        raise measure.MeasureError("a noise density is not positive")

    # relative error, so that the flicker end does not outweigh the floor
    weight = 1 / density[band]
    matrix = np.column_stack([np.ones(np.count_nonzero(band)), 1 / frequency[band]]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, density[band] * weight, rcond=None)
    if white <= 0 or flicker < 0:
        raise measure.MeasureError(f"noise fit gave white {white:g}, flicker {flicker:g}")
    return dict(noise_white=float(white), noise_flicker=float(flicker))


def switch_delays(time, clock, q, dac, least=2):
    """Falling clock edge to the DAC switched (dac through zero), the worst each way."""
    half = (np.max(clock) + np.min(clock)) / 2
    falls = measure.crossings(time, clock, half, "fall")
    delays = {True: [], False: []}
    for start, stop in zip(falls, np.append(falls[1:], time[-1])):
        window = (time > start) & (time < stop)
        after = measure.crossings(time[window], dac[window], 0.0, "either")
        if after.size:
            going_high = bool(np.interp(stop - 1e-12, time, q) > half)
            delays[going_high].append(after[0] - start)
    for going_high, found in delays.items():
        if len(found) < least:
            raise measure.MeasureError(f"{len(found)} DAC switches with q going {'high' if going_high else 'low'}, "
                                       f"expected {least} or more")
    return measure.worst(delays[True]), measure.worst(delays[False])


def aperture_reading(data, clock_period=CLOCK_PERIOD):
    """The input step's arrival after the clock port's rising edge, and whether the comparator then
    decided high, from one aperture record."""
    for name in ("time", "v(clk)", "v(d)", "v(outp)", "v(outn)"):
        if name not in data:
            raise measure.MeasureError(f"the aperture record holds no {name}")
    time, clock, decision = data["time"], data["v(clk)"], data["v(d)"]
    half = (float(np.max(clock)) + float(np.min(clock))) / 2
    rises = measure.crossings(time, clock, half, "rise")
    steps = measure.crossings(time, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    if len(rises) != 1:
        raise measure.MeasureError(f"{len(rises)} rising clock edges in the aperture record, expected 1")
    if len(steps) != 1:
        raise measure.MeasureError(f"the input crosses zero upward {len(steps)} times, expected once")
    if not decision[0] > half:
        raise measure.MeasureError("the comparator did not decide high on the first clock")
    reading = rises[0] + 0.45 * clock_period
    if reading > time[-1]:
        raise measure.MeasureError("the aperture record ends before its decision is read")
    return float(steps[0] - rises[0]), bool(np.interp(reading, time, decision) > half)


def find_aperture(measure_at, low, high, steps):
    """The arrival at which the decision flips, halving the bracket LOW to HIGH STEPS times.

    measure_at(t) runs a step at t and returns its arrival and whether the decision came out high,
    which it must for the early end and must not for the late one.
    """
    early, late = measure_at(low), measure_at(high)
    if not early[1] or late[1]:
        raise measure.MeasureError("the decision does not go from high to low across the bracket "
                                   f"{low * 1e9:g} to {high * 1e9:g} ns")
    for _ in range(steps):
        middle = (low + high) / 2
        reading = measure_at(middle)
        if reading[1]:
            low, early = middle, reading
        else:
            high, late = middle, reading
    if not early[0] < late[0]:
        raise measure.MeasureError("the step arrived later for the high decision than for the low one")
    return (early[0] + late[0]) / 2


# the decks

def ota(corner):
    folder, _ = corner.simulate(DECKS / "ota.sp")
    inputs = measure.read_wrdata(folder / "ota_inputs.dat")
    outputs = measure.read_wrdata(folder / "ota_outputs.dat")
    if not np.array_equal(inputs["frequency"], outputs["frequency"]):
        raise measure.MeasureError("the OTA's two AC runs have different frequencies")
    return two_port(inputs["frequency"], complex_columns(inputs, "y11"),
                    complex_columns(outputs, "y12"), complex_columns(inputs, "y21"),
                    complex_columns(outputs, "y22"), complex_columns(outputs, "yload"))


def network(corner, deck="network.sp"):
    """The network with the DAC held and its charge path, or with the hd2 setup's parked DAC and
    feedback resistors."""
    held = deck == "network.sp"
    folder, _ = corner.simulate(DECKS / deck)
    ground = measure.read_wrdata(folder / "network_vg.dat")
    inputs = measure.read_wrdata(folder / "network_in.dat")
    outputs = measure.read_wrdata(folder / "network_out.dat")
    switches = measure.read_wrdata(folder / "network_dac.dat") if held else ground
    frequency = ground["frequency"]
    for data in (inputs, outputs, switches):
        if not np.array_equal(frequency, data["frequency"]):
            raise measure.MeasureError("the network's AC runs have different frequencies")
    values = passives(frequency, complex_columns(ground, "yvv"), complex_columns(inputs, "yvu"),
                      complex_columns(outputs, "yvo"), complex_columns(outputs, "yoo"), feedback_resistor=not held)
    if held:
        values["c_dac"] = charge_path(frequency, complex_columns(switches, "yvs"), values["r_dac"])
        if not abs(values["c_dac"]) < values["c_vg"]:
            raise measure.MeasureError(f"Cdac = {values['c_dac']:g} F is more than the virtual ground's "
                                       f"{values['c_vg']:g} F, which holds it")
    return values


def loaded_ota(corner, deck="network.sp"):
    """The OTA's two-port and the network of DECK, the network's own output capacitance in the load."""
    values = ota(corner)
    values.update(network(corner, deck))
    values["c_load"] += values.pop("c_out_network")
    return values


def transfer(corner, a0):
    folder, _ = corner.simulate(DECKS / "transfer.sp")
    up = measure.read_wrdata(folder / "transfer_up.dat")
    down = measure.read_wrdata(folder / "transfer_down.dat")
    e = np.concatenate([down["e_down"][::-1], up["e_up"][1:]])
    y = np.concatenate([down["y_down"][::-1], up["y_up"][1:]])
    return static_terms(e, y, a0)


def noise(corner):
    folder, _ = corner.simulate(DECKS / "noise.sp")
    data = measure.read_wrdata(folder / "noise.dat")
    names = list(data)
    return noise_terms(data[names[0]], data[names[1]])


def dac_delays(corner):
    folder, _ = corner.simulate(DECKS / "edges.sp")
    data = measure.read_wrdata(folder / "edges.dat")
    time, clock, q, _, _, swp, swn = (data[name] for name in list(data)[:7])
    return switch_delays(time, clock, q, swp - swn)


def aperture(corner):
    """Rising edge at the clock port to the instant at which the comparator samples, from step runs."""
    def measure_at(arrival):
        folder, _ = corner.simulate(DECKS / "aperture.sp", tarrive=f"{arrival:.6e}")
        return aperture_reading(measure.read_wrdata(folder / "aperture.dat"))

    return find_aperture(measure_at, *APERTURE_BRACKET, APERTURE_STEPS)


def parameters(corner):
    """The model at CORNER from its block decks, and the figures that check them."""
    values = loaded_ota(corner)
    static, dc_gain = transfer(corner, values["gm"] / values["g_out"])
    values.update(static)
    values.update(noise(corner))
    values["comparator_offset"], hysteresis = offsets.comparator_offset(corner)
    values["dac_delay_rise"], values["dac_delay_fall"] = dac_delays(corner)
    values["sampling_delay"] = aperture(corner)
    p = model.Parameters(corner=corner.name, temp_c=corner.temp_c, dac_level=DAC_LEVEL, **values)
    return p, dict(dc_gain=dc_gain, hysteresis=hysteresis)


def report(p, extra):
    print(f"gm_ms = {p.gm * 1e3:.4f}")
    print(f"g_out_us = {p.g_out * 1e6:.3f}")
    print(f"a0_db = {20 * math.log10(p.a0):.3f}")
    print(f"dc_gain_db = {20 * math.log10(extra['dc_gain']):.3f}")
    print(f"tau_gm_ps = {p.tau_gm * 1e12:.2f}")
    print(f"c_gs_pf = {p.c_gs * 1e12:.4f}")
    print(f"c_gd_pf = {p.c_gd * 1e12:.4f}")
    print(f"c_out_pf = {p.c_out * 1e12:.4f}")
    print(f"c_load_pf = {p.c_load * 1e12:.4f}")
    print(f"r_in_kohm = {p.r_in / 1e3:.4f}")
    print(f"r_dac_kohm = {p.r_dac / 1e3:.4f}")
    print(f"c_f_pf = {p.c_f * 1e12:.4f}")
    print(f"c_vg_pf = {p.c_vg * 1e12:.4f}")
    print(f"c_dac_ff = {p.c_dac * 1e15:.3f}")
    print(f"tau_ns = {p.r_in * p.c_f * 1e9:.3f}")
    print(f"offset_mv = {p.offset * 1e3:.4f}")
    print(f"k2_per_v = {p.k2:.5g}")
    print(f"k3_per_v2 = {p.k3:.5g}")
    print(f"k4_per_v3 = {p.k4:.5g}")
    print(f"k5_per_v4 = {p.k5:.5g}")
    print(f"noise_white_nv = {math.sqrt(p.noise_white) * 1e9:.3f}")
    print(f"noise_1mhz_nv = {math.sqrt(p.noise_white + p.noise_flicker / 1e6) * 1e9:.3f}")
    print(f"comparator_offset_mv = {p.comparator_offset * 1e3:.3f}")
    print(f"comparator_hysteresis_mv = {extra['hysteresis'] * 1e3:.3f}")
    print(f"dac_delay_rise_ns = {p.dac_delay_rise * 1e9:.3f}")
    print(f"dac_delay_fall_ns = {p.dac_delay_fall * 1e9:.3f}")
    print(f"sampling_delay_ns = {p.sampling_delay * 1e9:.4f}")
