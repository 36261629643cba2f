# Transient step of the whole-macro benches

## Failure
The first loop deck ran `tran 100n ...`. ngspice then caps the internal step at
100 ns, so a 3 ms run of one ring with its bias took about 29 000 time points
and 156 s of CPU (ring, bias and banks, tt, schematic, run by hand).

## Fix
The benches run `tran 1u STOP 0 2u`: 1 us print step and a 2 us cap, which the
truncation-error control shortens on every edge. The same 2.2 ms start-up then
took 7.8 s of CPU. The accuracy of the ring period against the integration
settings, measured on one ring at 5.5 pF, is in the table (reference reltol
1e-5 with gear).

| Settings | Period | Error |
|---|---|---|
| gear, reltol 1e-5 | 19.229 us | reference |
| trap, reltol 1e-4 | 19.245 us | +0.09 % |
| gear, reltol 1e-4 | 19.284 us | +0.29 % |
| gear, reltol 1e-3 | 19.313 us | +0.44 % |

Both rings see the same settings in one run, so the duty depends on the
difference of their errors rather than on these absolute errors. That
difference has not been measured yet.
