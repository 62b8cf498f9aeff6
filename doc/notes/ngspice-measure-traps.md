# ngspice measures used in the testbenches

## What failed
- Results of netlist `.meas` lines were not available to `let` in the control section,
  so the gain arithmetic failed.
- A B source cannot read a device's operating-point value such as `@n...[vdss]`.
- `.meas ... when` cannot take another measure's result as its level.
- The `.noise` spectra are in V/sqrt(Hz), not V^2/Hz.

## Fix
Measures are written as `meas` commands in the control section, after `run`. Headroom is
taken from saved `@n...[vds]` and `@n...[vdss]` vectors with `let`. Settling is timed on a B
source that gives the error in half steps against the selected tap. The rf testbench squares
the input noise spectrum before it computes the noise figure.

## The function testbench on the extracted core
With the drawn leaves extracted, the function testbench stopped with 'timestep too small' in
its first nanoseconds at two of the five corners in CI (ss_hot and ff_cold), and at others
once single settings were changed. Three things were changed, each checked by a run at the
failing corners:
- The settling error is formed with `let` in the control section. As a B source it divided by
  a step that is near zero before enable.
- The devices' own `@n...[vdss]` vectors cannot be read on an extracted netlist, whose device
  names are renumbered, so one-finger sense copies driven by the terminal voltages give vdss.
- The run starts from zero (uic) with the supplies ramped over 20 ns, and en rises at 200 ns.
  Started from the operating point with en low, it still failed at one corner or another, with
  shunt capacitors or 1 Tohm shunt resistors on every node, and with maxord 2.

The supply current with en low is read 1.0 to 1.195 us after the ramp, once it has settled
(doc/notes/function-off-current.md).
