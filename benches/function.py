# Whole-circuit function at power-up and after a code step

import math
import re

from suil.bench import (Bench, BenchError, figure, headroom_let, instance_nodes, main,
                        sense_copies, sense_vectors, sensed)

TITLE = "SUIL whole-circuit function at power-up and after a code step"
FIGURES = ("gain_powerup_db", "gain_step_db", "gain_db", "settle_ns", "settle_error_lsb",
           "headroom_mv", "supply_off_ua")


def least(name, terms):
    """let lines that leave the smallest of the terms in name."""
    if len(terms) == 1:
        return f"let {name} = {terms[0]}"
    lines = [f"let {name} = ({terms[0]} + {terms[1]} - abs({terms[0]} - {terms[1]}))/2"]
    lines += [f"let {name} = ({name} + {term} - abs({name} - {term}))/2" for term in terms[2:]]
    return "\n".join(lines)


def deck(top):
    # Ramp every supply, and drive the pin buffers from the pin supply
    supplies = "\n".join(f"{supply.source} {supply.port} 0 pwl(0 0 20n {supply.parameter})"
                         for supply in top.supplies)
    pins = top.supply(top.pin_supply).parameter

    # Read the current of every supply
    currents = " ".join(f"i({supply.source})" for supply in top.supplies)
    drawn = " + ".join(f"i({supply.source})" for supply in top.supplies)
    supply_ua = f"-{drawn}*1e6" if len(top.supplies) == 1 else f"-({drawn})*1e6"

    # Watch M1, M2 and each mirror leg, the RF devices in both windows and the legs in the first
    copies = sensed(top)
    devices = [name for name, polarity in copies if polarity == "nmos"]
    legs = [name for name, polarity in copies if polarity == "pmos"]
    saves = "\n".join(".save " + " ".join(sense_vectors(name, polarity))
                      for name, polarity in copies)
    lets = "\n".join(headroom_let(name, polarity) for name, polarity in copies)
    rf_measures = "\n".join(f"meas tran head{window}_{name} min head_{name} from={start} to={end}"
                            for window, start, end in ((1, "3.10u", "3.13u"), (2, "5.30u", "5.33u"))
                            for name in devices)
    leg_measures = "\n".join(f"meas tran head_{name}_min min head_{name} from=3.10u to=3.13u"
                             for name in legs)

    return f"""
* Window and step times, written out again in the measures below
.param ten=1.20u ton1=3.10u ton2=5.30u tstep=3.30u twin=30n amp=31.7m

* Amplifier, reference and supply
* The supplies ramp up over 20 ns from zero, and the run starts from that state (uic). Started
* from the operating point with en low, the first time steps stalled with 'timestep too small'
* at one corner or another on the extracted netlists.
Xlna {instance_nodes(top.ports)} {top.name}
{supplies}
Iref 0 iref 50u

* Pins through kit buffers with real edges
* Enable rises at 1.2 us (ten) with the code at 31, then every bit falls at tstep. The buffers
* have their own supply so that the amplifier's supply current with en low is read alone.
Vpins vpins 0 pwl(0 0 20n {pins})
Ven_in en_in 0 pwl(0 0 {{ten}} 0 {{ten+100p}} {pins})
Vcode_in code_in 0 pwl(0 0 20n {pins} {{tstep}} {pins} {{tstep+100p}} 0)
Xbuf_en en en_in vpins 0 sg13g2_buf_1
Xbuf0 code0 code_in vpins 0 sg13g2_buf_1
Xbuf1 code1 code_in vpins 0 sg13g2_buf_1
Xbuf2 code2 code_in vpins 0 sg13g2_buf_1
Xbuf3 code3 code_in vpins 0 sg13g2_buf_1
Xbuf4 code4 code_in vpins 0 sg13g2_buf_1

* Gated 2.44 GHz tone behind 50 ohm
* The tone is on only in two short windows, so power-up and the code step run with large steps.
Vgate gate 0 pwl(0 0 {{ton1}} 0 {{ton1+1n}} 1 {{ton1+twin}} 1 {{ton1+twin+1n}} 0 {{ton2}} 0 {{ton2+1n}} 1 {{ton2+twin}} 1 {{ton2+twin+1n}} 0)
Bemf emf 0 v = {{amp}}*v(gate)*sin(2*pi*2.44e9*time)
Rsrc emf rfin 50
Xmixer rfout 0 suil_mixer_load

* Saturation sense copies
* Each is one finger of the device it watches, driven by its terminal voltages, so its vdss is
* that device's saturation voltage. The drawn cells keep their net names but not their device
* names, so the devices themselves cannot be probed once extracted.
{sense_copies(top)}

.option method=gear reltol=1e-4
.save v(rfout) v(emf) v({top.vaux}) v({top.vtop}) v({top.tap_top}) {currents}
{saves}
.tran 10p 5.34u 0 20n uic

.control
run

* Gain over 49 periods at the end of each window
meas tran out1_rms rms v(rfout) from=3.10992u to=3.13u
meas tran out1_avg avg v(rfout) from=3.10992u to=3.13u
meas tran emf1_rms rms v(emf) from=3.10992u to=3.13u
meas tran out2_rms rms v(rfout) from=5.30992u to=5.33u
meas tran out2_avg avg v(rfout) from=5.30992u to=5.33u
meas tran emf2_rms rms v(emf) from=5.30992u to=5.33u

* Settling after enable and after the largest code step
* Settling error in half steps, against tap 31 and then against vss
* It is formed here rather than in the netlist, because before enable the step is near zero.
let step = abs(v({top.vtop}) - v({top.tap_top})) + 1u
let err_up = abs(v({top.vaux}) - v({top.vtop})) / step * 2
let err_down = abs(v({top.vaux})) / step * 2
meas tran t_up when err_up=1 fall=last from=1.20u to=3.10u
meas tran t_down when err_down=1 fall=last from=3.30u to=5.30u

* Error left at the end of each interval
meas tran final_error_up find err_up at=3.10u
meas tran final_error_down find err_down at=5.30u

* Supply current with en low, before enable
* The current is still falling after the ramp (0.34 uA at 150 ns and 0.05 uA at 1 us, at tt), so
* en is held low until 1.2 us and the current is read over the 195 ns before it rises. The steps
* are long there, and avg needs more points than it gets, so the current is integrated.
let supply_ua = {supply_ua}
meas tran supply_off_charge integ supply_ua from=1.00u to=1.195u

* Least headroom of M1, M2 and the mirror outputs that carry current while the tone is on
{lets}
{rf_measures}
{leg_measures}

* Remove the rectified offset from each output
let gain_powerup_db = db(sqrt(out1_rms*out1_rms - out1_avg*out1_avg)/emf1_rms)
let gain_step_db = db(sqrt(out2_rms*out2_rms - out2_avg*out2_avg)/emf2_rms)
let gain_db = (gain_powerup_db + gain_step_db - abs(gain_powerup_db - gain_step_db))/2

* Take the slower settling, the larger final error and the least headroom
let settle_up = t_up - 1.20e-6
let settle_down = t_down - 3.30e-6
let settle_ns = (settle_up + settle_down + abs(settle_up - settle_down))/2*1e9
let final_error = (final_error_up + final_error_down + abs(final_error_up - final_error_down))/2
let settle_error_lsb = final_error/2
{least("head1", [f"head1_{name}" for name in devices])}
{least("head2", [f"head2_{name}" for name in devices])}
let head_rf = (head1 + head2 - abs(head1 - head2))/2
{least("head_bias", [f"head_{name}_min" for name in legs])}
let headroom_mv = (head_rf + head_bias - abs(head_rf - head_bias))/2*1e3
let supply_off_ua = supply_off_charge/195e-9
print {" ".join(FIGURES)}
.endc
"""


def printed(log):
    """The figures that the deck's print line wrote, each exactly once and a number."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"function: the log holds {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"function: {name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"function: {name} = {found[0]}")
    return values


def run():
    bench = Bench("function")
    log = bench.run("function", TITLE, deck(bench.top))
    values = printed(log)
    for name in FIGURES:
        figure(name, values[name])
    bench.finish()


if __name__ == "__main__":
    main(run)
