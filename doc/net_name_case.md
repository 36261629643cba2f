# b_out shorted to BOUT by a name that differs only in case

## Failure
grosc_analog named the flip-flop output `bout` and the level-shifted macro pin
`BOUT`. ngspice folds node names to lower case, so the flip-flop output (VDDA
domain) and the level shifter's output (VDDL domain) were one node with two
drivers.

## Fix
The flip-flop outputs are now `b_out` and `b_outn`. Internal node names in the
SPICE levels must differ from every port name in more than case.
