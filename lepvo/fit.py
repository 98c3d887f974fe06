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
    for k, stage in enumerate(stages, 1):
        figures[f"c{k}_pf"] = stage.c * 1e12
        figures[f"cs{k}_pf"] = stage.cs * 1e12
        figures[f"q{k}_fc"] = stage.q * 1e15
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
