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
