# ------------------------------------------------------------------------------
# model_bench.py  loop figures from the blocks measured at the corner
# ------------------------------------------------------------------------------
import os
import sys
import time
from dataclasses import replace

import numpy as np

import bands
import logic_trim
import noise
import pll
from blocks import (calibrate, measure_noc, measure_pole, measure_pump_noise, measure_ring,
                    print_calibration)
from edge_noise import PathBroken, measure_edge_noise
from ring_noise import measure_ring_noise
from sim import Sim, beside, env, figure, note, signoff_n

N_VALUES     = (24, 28, 32)
SUPPLY_NOISE = 0.3e-6        # V/rtHz white at the ring's supply, the architecture's assumption


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    started = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    process = env("SIGNOFF_PROCESS")
    n = signoff_n(N_VALUES)
    temp_k = float(env("SIGNOFF_TEMP")) + 273.15
    sim = Sim(env("SIGNOFF_DIR"))
    note(f"model figures (loop equations of model/pll.py on blocks measured at {corner}), N {n}")

    # band, fit and model/pll.py's trim on counts, the ring loaded as the steps
    # bench runs it (divider, lumped lanes: the bare ring's unloaded drivers edge
    # in a few ps and cost more time steps); the clocks' timing and the logic's
    # build beside
    with beside() as side:
        noc_run = side.submit(measure_noc, sim, vdd)
        build_run = side.submit(logic_trim.build, sim.workdir)
        cal = calibrate(sim, vdd, n, loaded=True, lane=bands.LUMPED_LANE)
        timing = noc_run.result()
        binary, build_cpu = build_run.result()
    print_calibration(cal, figure)
    band, caps, pump = cal["band"], cal["caps"], cal["pump"]
    v_lock, kvco = cal["v_lock"], cal["kvco"]
    for name, value in caps.items():
        if name.startswith("share"):
            figure(name, value)
        else:
            figure(f"{name}_pf", value * 1e12)

    # noc timing
    for name, value in timing.items():
        figure(f"noc_{name}_{'pct' if name == 'duty' else 'ns'}",
               100 * value if name == "duty" else value * 1e9)

    # the logic's band search and trim on the RNMs, from a table of these blocks
    code = logic_code(binary, build_cpu, sim, cal, timing, vdd, n, corner, process)

    # the logic's count target, and the one this corner's blocks would give
    figure("trim_target_rtl", pll.rtl_dc_target())
    figure("trim_target_corner", pll.dc_target_for(
        n=n, kvco=kvco, c_trim=caps["c_trim"], c1=caps["c1"], c2=caps["c2"], csc=caps["csc"],
        t_d=timing["tup"], t_ph1=timing["p1on"], t_ph1_off=timing["p1off"],
        t_ph2_on=timing["p2on"], t_ph2_off=timing["p2off"], duty=timing["duty"]))

    i_up, i_dn = pump.i_up(code, v_lock), pump.i_dn(code, v_lock)
    icp = (i_up + i_dn) / 2
    figure("iup_ua", i_up * 1e6)
    figure("idn_ua", i_dn * 1e6)
    figure("updn_mismatch_pct", 100 * (i_up - i_dn) / icp)

    # control path's pole at the lock point, into the loop
    pole, misfit = measure_pole(sim, vdd, band, v_lock)
    figure("vbnv_pole_mhz", pole / 1e6)
    figure("vbnv_pole_misfit_deg", misfit)        # one pole against the AC run to 20 fc

    # loop after trim
    loop = pll.Loop(icp=icp, kvco=kvco, n=n, c1=caps["c1"], c2=caps["c2"], csc=caps["csc"],
                    t_d=timing["tup"], t_ph1=timing["p1on"], t_ph1_off=timing["p1off"],
                    t_ph2_on=timing["p2on"], t_ph2_off=timing["p2off"], duty=timing["duty"],
                    ring_poles=(pole,))
    result = pll.figures_of(loop)
    if result["bw"] is None or result["pm"] is None:
        sys.exit("the loop gain has no unity-gain crossing below fref/2")
    figure("alpha", loop.alpha)
    figure("reff_kohm", loop.r_eff / 1e3)
    figure("stable", int(pll.stable(loop)))
    figure("bw_khz", result["bw"] / 1e3)
    figure("pm_deg", result["pm"])
    figure("pm_without_pole_deg", pll.figures_of(replace(loop, ring_poles=()))["pm"])
    if result["f3db"] is not None:
        figure("f3db_khz", result["f3db"] / 1e3)

    # steps sampled at REF edges
    workdir = env("SIGNOFF_DIR")
    for name, errors in (("phase_step", pll.phase_step(loop)),
                         ("frequency_step", pll.frequency_step(loop))):
        np.savetxt(os.path.join(workdir, name + ".txt"), errors,
                   header=f"{name}: phase error (s) at REF edges 0..{len(errors) - 1}, model")
    figure("phase_step_edge10_ps", pll.phase_step(loop)[10] * 1e12)

    # edge noise along the REF and FB paths as drawn, ahead of the ring's noise:
    # an edge that reaches the detector another way leaves the jitter without a
    # figure (the row fails), the loop's figures above stand, and the rest is
    # not run
    try:
        edges = measure_edge_noise(sim, vdd)
    except PathBroken as broken:
        note(f"jitter_ps not estimated: {broken.code}; the edge reaches its path's end "
             "another way, so the edge noise has no figure, and jitter_ps and its parts "
             "are not printed")
        figure("model_wall_min", (time.time() - started) / 60)
        figure("model_cpu_min", Sim.cpu_s / 60)
        return
    figure("edge_ref_ps", edges["ref_s"] * 1e12)
    figure("edge_fb_ps", edges["fb_s"] * 1e12)

    # ring, its lines and the pump at the lock point
    ring = measure_ring(sim, vdd, band, v_lock)
    figure("ring_f_mhz", ring["f_0"] / 1e6)
    figure("ring_power_mw", ring["i"] * vdd * 1e3)
    figure("ring_swing_v", ring["swing"])
    figure("ring_vov_v", ring["vov"])
    figure("df_dib_mhz_per_ua", ring["df_dib"] / 1e12)
    figure("df_divbp_mhz_per_ua", ring["df_divbp"] / 1e12)
    figure("df_dvdd_held_mhz_per_v", ring["df_dvdd_held"] / 1e6)
    at_1mhz = lambda psd: float(np.interp(np.log(1e6), np.log(ring["noise_f"]), psd))
    full = at_1mhz(ring["noise_vbp"] + ring["noise_vbp_carried"])
    figure("vbp_carried_pct", 100 * at_1mhz(ring["noise_vbp_carried"]) / full)   # power at 1 MHz, not counted
    pump_f, pump_psd = measure_pump_noise(sim, vdd, code, v_lock)

    # the ring's own devices through its impulse sensitivity
    f_hz = pll.noise_grid()
    devices = measure_ring_noise(sim, vdd, band, v_lock, n * pll.F_REF, f_hz)
    for site, value in devices["linearity"].items():
        figure(f"isf_{site}_linearity_pct", 100 * value)
    for site, (phase, h) in devices["isf"].items():
        figure(f"isf_{site}_rms", float(np.sqrt(np.mean(h ** 2))))
        figure(f"isf_{site}_dc", float(np.mean(h)))

    jitter, parts, spectra, cross = jitter_of(loop, ring, devices["devices"], caps, edges,
                                              vdd, temp_k, timing, pump_f, pump_psd, f_hz)
    write_phase_noise(os.path.join(workdir, "phase_noise.txt"), spectra, n, corner)
    for name, value in cross.items():
        figure(f"ring_pn_1mhz_{name}_dbc", value)
    for name, value in parts.items():
        figure(f"jitter_{name}_ps", value * 1e12)
    figure("jitter_ps", jitter * 1e12)
    note("jitter_ps and its parts are estimates, from sensitivities and device noise simulated "
         "at this corner: the ring's devices (thermal and flicker, at 16 points of the cycle) "
         "through its impulse sensitivity from charge kicks; the VCTRL, IB_RING and VBP lines "
         "(.noise at the bias point); the pump (.noise, both legs, times the reset pulse's duty); "
         "the SC resistor (4kT T/Csc); the REF and FB edges through noc, the dividers and the "
         "detector (kT/C or .noise of each node over its slew); VDD at an assumed "
         "0.3 uV/rtHz white through df/dVDD and the filter's capacitors; an assumed reference")
    figure("model_wall_min", (time.time() - started) / 60)
    figure("model_cpu_min", Sim.cpu_s / 60)


def logic_code(binary, build_cpu, sim, cal, timing, vdd, n, corner, process):
    """The pump code the logic sets on the RNMs, and whether it holds: a trim that
    failed, another band than the one measured, a model's limit broken or a table
    the models refuse clears logic_ok (own row), and the loop figures then come
    from model/pll.py's code, said in a note."""
    fallback = cal["code"]
    try:
        logic = logic_trim.calibrate_on_models(binary, sim.workdir, cal, timing, vdd, n,
                                               corner, process)
    except ValueError as error:
        note(f"the logic's calibration on the RNMs gave no result: {error}; the loop "
             f"figures below are at model/pll.py's code {fallback}, not the logic's")
        figure("logic_ok", 0)
        return fallback
    code = logic["code"]
    figure("logic_band", logic["band"])
    figure("logic_icp_code", code)
    figure("logic_trim_ok", int(logic["outcome"] == "trimmed"))
    figure("logic_trims", logic["trims"])
    for record in logic["passes"]:
        if record["attempt"] == logic["trims"]:
            k = record["pass"] + 1
            figure(f"logic_trim{k}_c1", record["c1"])
            figure(f"logic_trim{k}_c2", record["c2"])
            figure(f"logic_trim{k}_dc", record["dc"])
            figure(f"logic_trim{k}_code", record["code"] if record["code"] is not None else -1)
    figure("logic_limit_breaks", logic["limit_breaks"])
    figure("rnm_icp_unit_ua", logic["unit"] * 1e6)
    figure("logic_cpu_s", build_cpu + logic["run_cpu_s"])

    faults = []
    if logic["outcome"] != "trimmed":
        faults.append(f"the logic's trim {logic['outcome']} after {logic['trims']} trims")
    if logic["band"] != cal["band"]:
        faults.append(f"the logic settled on band {logic['band']} where the bench measured "
                      f"band {cal['band']} nearest N fref")
    if logic["limit_breaks"]:
        faults.append(f"the logic drove the models past their limits "
                      f"{logic['limit_breaks']} times")
    figure("logic_ok", int(not faults))
    if faults:
        note("; ".join(faults) + f" (see logic_trim.log and rnm_run.txt); the loop figures "
             f"below are at model/pll.py's code {fallback}, not the logic's")
        return fallback
    note(f"loop figures at the logic's code {code} (band search and trim of rtl/ on the RNMs, "
         f"table rnm_run.txt of the blocks measured at this corner, unmeasured bands from "
         f"stored corner {logic['stored']}); icp_code is model/pll.py's trim on the same blocks")
    return code


def jitter_of(loop, ring, devices, caps, edges, vdd, temp_k, timing, pump_f, pump_psd, f_hz):
    log_interp = lambda f_src, psd: np.exp(np.interp(np.log(f_hz), np.log(f_src), np.log(psd)))
    f_out = loop.n * pll.F_REF

    # VCO side, open loop
    vco_side = [(f"ring_{name}", psd) for name, psd in devices.items()]
    # the VCTRL line is read at VBNV, past the pole already
    control = noise.frequency_to_phase(f_hz, loop.kvco,
                                       log_interp(ring["noise_f"], ring["noise_vctrl"]))
    bias = noise.frequency_to_phase(f_hz, ring["df_dib"],
                                    log_interp(ring["noise_f"], ring["noise_ib"]))
    vbp = noise.frequency_to_phase(f_hz, ring["df_divbp"],
                                   log_interp(ring["noise_f"], ring["noise_vbp"]))
    sc = pll.vctrl_to_phase(loop, f_hz, pll.sc_resistor_psd(loop, f_hz, temp_k))
    tracking = noise.filter_tracking(f_hz, loop.c2, loop.c1, loop.t / loop.csc,
                                     caps["share_vctrl"], caps["share_vc1"])
    # no pole here: the V-to-I senses VDD against VCTRL, so both terms reach the tails
    # through VBNV and their cancellation holds past the pole
    supply = noise.frequency_to_phase(
        f_hz, noise.supply_sensitivity(f_hz, ring["df_dvdd_held"], loop.kvco, tracking),
        noise.white_supply_psd(SUPPLY_NOISE))
    vco_side += [("control", control), ("bias", bias), ("vbp", vbp), ("sc", sc),
                 ("supply", supply)]

    # REF side
    duty = (timing["wup"] + timing["wdn"]) / 2 / loop.t
    pump = pll.pump_to_ref_phase(loop, log_interp(pump_f, pump_psd), duty)
    reference = 2 * 10 ** (pll.reference_pn(f_hz) / 10)
    edge = noise.edge_psd(np.hypot(edges["ref_s"], edges["fb_s"]), pll.F_REF) * np.ones_like(f_hz)
    ref_side = [("pump", pump), ("reference", reference), ("divider_pfd", edge)]

    total, parts = pll.output_noise(loop, f_hz, vco_side=vco_side, ref_side=ref_side)
    jitters = {name: pll.rms_jitter(f_hz, psd, f_out) for name, psd in parts.items()}
    jitters["ring"] = pll.rms_jitter(f_hz, sum(parts[f"ring_{name}"] for name in devices), f_out)

    # free-running ring at 1 MHz: impulse sensitivity against the closed form
    closed = pll.ring_thermal_pn(f_hz, ring["f_0"], ring["i"] * vdd, vdd, ring["swing"],
                                 ring["vov"], temp_k=temp_k)
    free = sum(devices.values())
    at = lambda values: float(np.interp(np.log(1e6), np.log(f_hz), values))
    cross = {"isf": at(noise.ssb_dbc(free)), "closed": at(closed)}
    return pll.rms_jitter(f_hz, total, f_out), jitters, (f_hz, total, parts), cross


def write_phase_noise(path, spectra, n, corner):
    f_hz, total, parts = spectra
    names = list(parts)
    columns = np.column_stack([f_hz, total] + [parts[name] for name in names])
    np.savetxt(path, columns, fmt="%.6e",
               header=f"model estimate, {corner}, N {n}: output phase noise, rad^2/Hz one-sided\n"
                      + "f_hz total " + " ".join(names))


if __name__ == "__main__":
    main()
