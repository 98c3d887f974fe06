"""The pump model's parameters, from the block benches at the corner"""

from pathlib import Path

from lepvo import blocks, deck, measure, model, rawfile

FREQUENCY = 5e6
LOAD = 5e-6
SENSOR = 20e-12


def parameters(signoff, folder, vdd):
    """The model's parameters at the corner: C, Cs and the output capacitance from the core, the
    switches' resistance and threshold, and each node's own loss from the core on ideal clocks, unloaded."""
    print(f"model: block benches at {signoff.corner}, {vdd:.3g} V, in {folder}", flush=True)
    caps = blocks.capacitances(signoff, folder)
    ms = blocks.switch(signoff, folder, "lepvo_stage", "XMS", 2 * vdd, "n")
    unloaded = blocks.ladder(signoff, folder, vdd, 0.0, name="ladder_unloaded")
    mo = blocks.switch(signoff, folder, "lepvo_output", "XMO", unloaded.out_drive, "p")
    t_on, t_on_out = blocks.windows()

    # each node's loss: the kick that it did not keep on the unloaded core
    stages, below = [], vdd
    for k in range(blocks.STAGES):
        stage = model.Stage(c=caps.c[k], cs=caps.cs[k], r=ms.r, vov=ms.vgs - ms.vth)
        gained = unloaded.tops[k] - below
        loss = (caps.c[k] + caps.cs[k]) * (model.kick(stage, vdd) - gained)
        stages.append(model.Stage(c=stage.c, cs=stage.cs, r=stage.r, vov=stage.vov, q=loss))
        below = unloaded.tops[k]
    pump = model.Pump(vin=vdd, f=FREQUENCY, i_load=LOAD, stages=tuple(stages), t_on=t_on,
                      c_out=caps.c_out + SENSOR, r_out=mo.r, vov_out=mo.vgs - mo.vth, t_on_out=t_on_out,
                      d_out=unloaded.tops[-1] - unloaded.vout)
    figures = {"c_pf": sum(caps.c) / len(caps.c) * 1e12, "ms_r_ohm": ms.r, "ms_vth_v": ms.vth,
               "mo_r_ohm": mo.r, "mo_vth_v": mo.vth, "mo_drive_v": mo.vgs, "cout_pf": caps.c_out * 1e12,
               "unloaded_vout_v": unloaded.vout, "unloaded_drift_mv_per_us": unloaded.drift_mv_per_us}
    figures.update(printed(pump))
    return pump, figures


def transistor_pump(signoff, folder, vdd, stop=30e-6):
    """The whole pump in transistors, with the core as signoff gives it, at vdd and 5 uA, measured over
    its last 5 us as the pump bench is, and the spectrum of its output's ripple."""
    print(f"model: transistor pump at {signoff.corner}, {vdd:.3g} V, {stop * 1e6:.3g} us", flush=True)
    deck.run(deck.pump_deck(signoff, vdd, LOAD, tstop=stop), folder, "pump")
    waves = rawfile.read(Path(folder) / "pump.raw")
    time = waves["time"]
    window = (stop - 5e-6, stop)
    figures = measure.pump_figures(time, waves["v(out)"], waves["v(vin)"], waves["i(vin)"], window=window)
    earlier = measure.pump_figures(time, waves["v(out)"], waves["v(vin)"], waves["i(vin)"],
                                   window=(stop - 10e-6, stop - 5e-6))
    figures["drift_mv_per_us"] = (figures["vout_v"] - earlier["vout_v"]) / 5 * 1e3
    return figures, measure.ripple_spectrum(time, waves["v(out)"], window=window)


# the model's parameters as the model bench prints them: name, Pump or Stage field, scale to its unit
PRINTED = {"vin_v": ("vin", 1), "f_mhz": ("f", 1e-6), "t_on_ns": ("t_on", 1e9), "c_out_total_pf": ("c_out", 1e12),
           "r_out_ohm": ("r_out", 1), "vov_out_v": ("vov_out", 1), "t_on_out_ns": ("t_on_out", 1e9),
           "d_out_mv": ("d_out", 1e3)}
PRINTED_STAGE = {"c{k}_pf": ("c", 1e12), "cs{k}_pf": ("cs", 1e12), "r{k}_ohm": ("r", 1), "vov{k}_v": ("vov", 1),
                 "q{k}_fc": ("q", 1e15)}


def printed(pump):
    """The model's parameters in the units that the model bench prints."""
    figures = {name: getattr(pump, field) * scale for name, (field, scale) in PRINTED.items()}
    for k, stage in enumerate(pump.stages, 1):
        for name, (field, scale) in PRINTED_STAGE.items():
            figures[name.format(k=k)] = getattr(stage, field) * scale
    return figures


def pump_from_printed(figures, i_load):
    """The model again from the figures that the model bench printed, at another load current."""
    missing = [name for name in PRINTED if name not in figures]
    stages, k = [], 1
    while f"c{k}_pf" in figures:
        fields = {}
        for name, (field, scale) in PRINTED_STAGE.items():
            key = name.format(k=k)
            if key not in figures:
                missing.append(key)
                continue
            fields[field] = figures[key] / scale
        if len(fields) == len(PRINTED_STAGE):
            stages.append(model.Stage(**fields))
        k += 1
    if missing or not stages:
        raise ValueError(f"the model bench's figures lack {', '.join(missing) or 'every stage'}")
    values = {field: figures[name] / scale for name, (field, scale) in PRINTED.items()}
    return model.Pump(i_load=i_load, stages=tuple(stages), **values)
