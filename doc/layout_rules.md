# Layout rule script

## 1. Design

The script layout/rules.py measures two of the kit's rules on a GDS file, apart from the kit's DRC deck. It is run as `$PYTHON_EXE layout/rules.py GDS [TOPCELL]` with the KLayout Python module. The layout is flattened under the top cell and measured with KLayout's flat region operations, which run on one thread. The top cell can be left out when the file has exactly one.

The rules are those of the SG13G2 Layout Rules, section 7.2 (Latch-up, LU.b), section 5.16 (Metal1, M1.e and M1.f), section 5.17 (Metal(n), Mn.e and Mn.f) and section 5.25 (TopMetal2, TM2.bR), with the values that the kit's DRC deck uses.

The script prints one line per rule, with the count of violations and the worst case and its position in um:

    lu_b_violations = 1 farthest 20.100 um at (0.000, 0.000)
    wide_space_violations = 1 worst 0.210 um on Metal1 (0.220 um required) at (0.605, 1.000)

A rule with nothing to judge prints a note line ending in "nothing to judge" and a count of 0. The exit status is given below.

| Status | Meaning |
|--------|---------|
| 0      | both rules judged or nothing to judge, no violation |
| 1      | at least one violation |
| 2      | the script cannot run |

The script cannot run, and prints a message beginning with "rules:", when the file is missing or unreadable, does not begin with a GDS header or ends early, the named top cell is absent, no top cell is named and the file has more or fewer than one, or the top cell holds no shape on any layer that the script reads. The GDS header is tested first because KLayout otherwise guesses the format from the content.

## 2. Layers

The layers are taken from the kit's KLayout layer table, and N+ and P+ are derived as in the kit's DRC deck. The layers read are listed below.

| Layer        | GDS     | Use |
|--------------|---------|-----|
| Activ        | 1/0     | diffusion |
| nSD:block    | 7/21    | removes Activ from N+ |
| pSD          | 14/0    | P+ implant |
| NWell        | 31/0    | excluded from the PWell |
| PWell:block  | 46/21   | excluded from the PWell |
| Metal1       | 8/0     | wide spacing |
| Metal2 to 5  | 10/0, 30/0, 50/0, 67/0 | wide spacing |
| TopMetal2    | 134/0   | wide spacing |

The PWell is everything outside NWell and PWell:block. N+ is Activ outside pSD and nSD:block, in the PWell, whatever nSD says, because N+ is the default implant. The channel under GatPoly is part of the N+ area, as in the deck. A substrate tie is Activ under pSD in the PWell. The deck also cuts a 1 nm seam along the DigiSub outline from the PWell, which only splits the PWell into nets and is left out here. Ties do not need a contact, as in the deck. Only the drawing datatypes are read, so filler and pin shapes do not count.

## 3. LU.b tie reach

Every part of the N+ area must lie within 20 um of a substrate tie. The ties are grown by a 256-sided polygon of 20 um radius, with its corners truncated toward the centre so that it lies inside the true circle. Every N+ part outside the grown ties is a violation, and the count is the number of such parts after merging. A point up to 3 nm short of 20 um can be flagged, but no point beyond 20 um can pass.

The reported worst case is the N+ corner farthest from the nearest tie edge, which is given whether or not there is a violation. N+ without any tie is a violation of every N+ area, and the worst case is then reported as none. A layout with no N+ in the PWell has nothing to judge.

The farthest corner is found by a plain search over all tie edges. A layout of 2000 N+ areas and 80 ties took 7.4 s.

## 4. Wide-metal spacing

The space beside a line wider than a limit, over a parallel run above a limit, must be at least the value below.

| Metal       | Width above (um) | Run above (um) | Space (um) |
|-------------|------------------|----------------|------------|
| Metal1      | 0.30             | 1.0            | 0.22       |
| Metal1      | 10.0             | 10.0           | 0.60       |
| Metal2 to 5 | 0.39             | 1.0            | 0.24       |
| Metal2 to 5 | 10.0             | 10.0           | 0.60       |
| TopMetal2   | 5.0              | 50.0           | 5.00       |

The wide part of a metal is found by sizing it down and up by half the width, which keeps only the parts wider than the width. The edges of the wide part are then checked against every edge of the same metal, including the same polygon (a notch), with Euclidean distance and a projection of more than the run plus one database unit. Edges at 90 degrees or more to each other are not checked. A gap that breaks both rules of one metal counts once, and the worst case is the smallest space, with the larger required value where two rules apply.

The check runs without shielding. With shielding, the outline of a wide line hides its wide neighbour, so two wide lines facing each other pass at any space. The kit's DRC deck checks with shielding, and it reported no violation on the cases m1_two_first and m2_plate_outside of section 5 (flat mode, one thread, density and front-end checks off). The script also checks TopMetal2 always and in inductor regions, where the kit's deck checks it only among the recommended rules and outside the IND layer.

## 5. Tests

The test tests/test_rules.sh draws small layouts with tests/cases/rules_layouts.py into build/tests/rules/ and runs the script on each. The test runner runs it as layout_rules. The results of the run are listed below, from the drawn layouts and not from the macro.

| Case             | Layout | Exit | LU.b | Farthest (um) | Wide | Worst (um) |
|------------------|--------|------|------|---------------|------|------------|
| lu_inside        | 10 um N+ strip, tie 19.9 um from its far end | 0 | 0 | 19.900 | 0 | - |
| lu_outside       | the same, tie at 20.1 um | 1 | 1 | 20.100 | 0 | - |
| lu_diagonal_in   | tie corner 14.0 um off in x and y | 0 | 0 | 19.799 | 0 | - |
| lu_diagonal_out  | tie corner 14.2 um off in x and y | 1 | 1 | 20.082 | 0 | - |
| lu_no_tie        | N+ strip alone | 1 | 1 | none | 0 | - |
| lu_tie_in_nwell  | P+ only inside an NWell | 1 | 1 | none | 0 | - |
| lu_nwell_only    | N+ only inside an NWell | 0 | 0 | nothing to judge | 0 | - |
| lu_far_right     | N+ at 5 um and 25 um from a tie | 1 | 1 | 25.080 at (26, 3) | 0 | - |
| lu_far_left      | the same, mirrored | 1 | 1 | 25.080 at (-25, 3) | 0 | - |
| m1_inside        | 0.5 um line, 0.23 um space, 2 um run | 0 | 0 | - | 0 | - |
| m1_outside       | 0.5 um line, 0.21 um space, 2 um run | 1 | 0 | - | 1 | 0.210 |
| m1_short_run     | 0.21 um space, 0.9 um run | 0 | 0 | - | 0 | - |
| m1_run_long      | 0.21 um space, 1.1 um run | 1 | 0 | - | 1 | 0.210 |
| m1_narrow        | two 0.28 um lines, 0.21 um space | 0 | 0 | - | 0 | - |
| m1_just_wide     | 0.32 um line, 0.21 um space | 1 | 0 | - | 1 | 0.210 |
| m1_notch         | 0.21 um slot, 2 um deep, in a wide plate | 1 | 0 | - | 1 | 0.210 |
| m1_stub          | wide plate with a narrow stub and an arm | 0 | 0 | - | 0 | - |
| m1_two_first     | gaps of 0.20 and 0.21 um between 0.5 um lines | 1 | 0 | - | 2 | 0.200 at (0.6, 1) |
| m1_two_second    | the same gaps in the other order | 1 | 0 | - | 2 | 0.200 at (10.6, 1) |
| m2_narrow        | two 0.38 um lines, 0.23 um space | 0 | 0 | - | 0 | - |
| m2_wide          | 0.40 um line, 0.23 um space | 1 | 0 | - | 1 | 0.230 |
| m2_plate_inside  | two 12 um plates, 0.61 um space | 0 | 0 | - | 0 | - |
| m2_plate_outside | two 12 um plates, 0.59 um space | 1 | 0 | - | 1 | 0.590 |
| m2_plate_close   | two 12 um plates, 0.21 um space | 1 | 0 | - | 1 | 0.210 (0.600 required) |
| m2_plate_short   | 12 um plate, 0.59 um space, 9.5 um run | 0 | 0 | - | 0 | - |
| m2_plate_narrow  | two 9.9 um plates, 0.59 um space | 0 | 0 | - | 0 | - |
| m345             | 0.25 um on Metal3 and 4, 0.23 um on Metal5 | 1 | 0 | - | 1 | 0.230 on Metal5 |
| tm2_inside       | 6 um TopMetal2 lines, 5.1 um space, 60 um run | 0 | 0 | - | 0 | - |
| tm2_outside      | the same at 4.9 um space | 1 | 0 | - | 1 | 4.900 |
| tm2_short_run    | 4.9 um space, 49 um run | 0 | 0 | - | 0 | - |
| tm2_narrow       | 4.9 um lines, 4.9 um space | 0 | 0 | - | 0 | - |

The test also checks the metal and the required space of every worst case. The inputs below must end with status 2 and a message, and they did.

| Case           | Input |
|----------------|-------|
| missing_file   | a file that does not exist |
| truncated      | the first half of a GDS file |
| text           | a text file |
| empty          | a top cell without shapes |
| two_tops       | two top cells and none named |
| missing_top    | a top cell name that is not in the file |
| no_arguments   | no file |
| extra_argument | three arguments |

The case named_top names one of the two top cells and ends with status 1 and one wide-space violation. The test needs PYTHON_EXE to name a Python with the KLayout module and fails otherwise.
