# Humidity sensor bench model

## 1. Model

The benches load the SCO with a polyimide interdigitated sensor and its pad, defined as the subcircuit `sensor` in spice/sensor.spice. It is a bench model and never part of the macro. The film is a behavioural capacitor. The pad consists of the kit's two 2 kV ESD clamps and a cparasitic for the pad plate. The kit's bondpad subcircuit is an empty placeholder, so it is not used.

The sensor's ports are listed below.

| Port  | Connection |
|-------|------------|
| SENSE | sensor pin, the SCO stage-1 node |
| VSS   | ground, film, plate and ground clamp |
| VDDA  | analog supply, supply clamp |

The subcircuit takes two parameters.

| Parameter | Default | Meaning |
|-----------|---------|---------|
| rh        | 50      | relative humidity in %RH, used when csens is 0 |
| csens     | 0       | total effective capacitance at SENSE in F, used when above 0 |

## 2. Equations

Water uptake follows the Dubinin-Astakhov form of volume filling (M. M. Dubinin, "The potential theory of adsorption of gases and vapors for adsorbents with energetically nonuniform surfaces", Chemical Reviews 60, 1960; M. M. Dubinin and V. A. Astakhov, "Development of the concepts of volume filling of micropores in the adsorption of gases and vapors by microporous adsorbents", Bulletin of the Academy of Sciences of the USSR, Division of Chemical Science 20, 1971):

    A   = -R T ln(RH / 100)
    phi = phi_max exp(-(A / E)^n)

With n = 1 this becomes phi = phi_max (RH / 100)^(RT/E), which is the power law of "A CMOS Humidity Sensor for Passive RFID Sensing Applications" (F. Deng, Y. He, C. Zhang, W. Feng, Sensors, 2014), Section 2, Equation (2).

The film permittivity follows Looyenga mixing (H. Looyenga, "Dielectric constants of heterogeneous mixtures", Physica 31, 1965), as in Section 2, Equation (1) of the same sensor paper:

    eps^(1/3) = (1 - phi) eps_pi^(1/3) + phi eps_w^(1/3)

The film capacitance is a geometric factor times the permittivity plus a fixed fringe part, in the manner of Section 2, Equation (3) of that paper. The total at SENSE adds the pad:

    C_film  = c_geo eps + c_fringe
    C_total = C_film + c_plate + c_esd

When csens is above 0, C_film is set to csens - c_esd - c_plate x cap_cpara, where cap_cpara is the kit's corner factor for cparasitic. The total is therefore csens at every capacitor corner.

## 3. Constants

The constants of the model are listed below.

| Constant   | Value      | Source |
|------------|------------|--------|
| T          | 300.15 K   | film held at 27 C |
| eps_pi     | 3.3        | dry polyimide |
| eps_w      | 78.0       | water |
| phi_max    | 0.08       | chosen, see below |
| E          | 2500 J/mol | chosen, see below |
| n          | 1          | chosen, see below |
| c_geo      | 1.09513 pF | solved |
| c_fringe   | 1.1361 pF  | solved |
| c_esd      | 53.94 fF   | kit diode models |
| c_plate    | 30.7 fF    | kit extraction rules |

A clamp's junction charge over a reverse bias V is Q = C_j0 V_j / (1 - M) x ((1 + V / V_j)^(1 - M) - 1), with C_j0 the kit's CJ0 times the cell's area of 35. A full 0 to 1.0 V swing at SENSE moves the ground clamp from 0 to 1.0 V of reverse bias and the supply clamp from 1.0 V to 0. At tt and 27 C this gives 28.22 fF and 25.72 fF, so c_esd is 53.94 fF. The kit's Magic extraction rules give TopMetal2 to substrate as 3.233 aF/um2 and 31.175 aF/um. For the 80 um square pad this is 30.67 fF, rounded to 30.7 fF. The pad therefore adds 84.64 fF to the film.

The exponent n = 1 gives near-linear uptake, and E = 2500 J/mol puts RT/E at 0.998 at 27 C. A 30 % rise from 10 to 90 %RH needs the film to take up several percent of water by volume. phi_max = 0.08 is the smallest round saturation fraction that leaves a fringe of about a fifth of the total, since 0.07 leaves 0.54 pF and 0.06 would need a negative fringe. These three constants were chosen to meet the scaling, not fitted to a measured film.

With phi_max, E and n fixed, eps is 3.4509 at 10 %RH and 4.8206 at 90 %RH. The totals of 5.0 pF and 6.5 pF then give two linear equations in c_geo and c_fringe. Their difference gives c_geo = 1.5 pF / (4.8206 - 3.4509), and c_fringe = 5.0 pF - 84.64 fF - 3.4509 c_geo.

The table below gives the totals that the equations predict across the range.

| RH (%) | phi     | eps    | C_film (pF) | C_total (pF) |
|--------|---------|--------|-------------|--------------|
| 10     | 0.00803 | 3.4509 | 4.9153      | 5.0000       |
| 30     | 0.02405 | 3.7655 | 5.2599      | 5.3445       |
| 50     | 0.04005 | 4.0983 | 5.6242      | 5.7089       |
| 70     | 0.05604 | 4.4498 | 6.0092      | 6.0938       |
| 90     | 0.07201 | 4.8206 | 6.4153      | 6.5000       |

## 4. Measurement

The check deck drives each load from a 0 to 1.0 V ramp of 1 us through a 1.16 kohm rppd and integrates the drive current over 1.5 us. The effective capacitance is that charge divided by the 1.0 V swing. The same deck measures a 1 pF cparasitic as a known answer and the pad alone against its computed 84.64 fF. It is run from the project root by `sh tests/sensor_check.sh`, which first confirms that known bad logs (garbled, missing, duplicated, swapped, negative and doubled figures, and an ngspice error) are rejected.

The figures below came from that check at tt, 1.0 V and 27 C, on the cap_typ corner.

| Load                | Measured     | Target   | Tolerance |
|---------------------|--------------|----------|-----------|
| 1 pF reference      | 1.000297 pF  | 1.0 pF   | 0.2 %     |
| pad alone           | 84.937 fF    | 84.64 fF | 1.0 %     |
| rh = 10             | 5.000266 pF  | 5.0 pF   | 0.5 %     |
| rh = 90             | 6.500270 pF  | 6.5 pF   | 0.5 %     |
| csens = 5.75 pF     | 5.750297 pF  | 5.75 pF  | 0.5 %     |
| csens = 0.2 pF      | 0.200297 pF  | 0.2 pF   | 0.5 %     |

Every figure is 0.30 fF high, as is the reference, which is the capacitance of the drive resistor's own sense end. The 0.2 pF case is mostly pad, so it checks c_esd and c_plate in the model to about 1 fF.

## 5. Sensitivity

The same deck was also run once outside the check, with one condition changed at a time, and the swing set to the supply in the runs at 0.9 and 1.1 V. These figures include the same 0.30 fF from the drive.

| Condition | rh = 10 (pF) | rh = 90 (pF) | csens = 5.75 pF (pF) | pad alone (fF) |
|-----------|--------------|--------------|----------------------|----------------|
| 0 C       | 4.99918      | 6.49918      | 5.74921              | 83.85          |
| 70 C      | 5.00183      | 6.50184      | 5.75187              | 86.50          |
| 0.9 V     | 5.00092      | 6.50093      | 5.75095              | 85.59          |
| 1.1 V     | 4.99965      | 6.49965      | 5.74968              | 84.32          |
| cap_bcs   | 4.99720      | 6.49720      | 5.75030              | 81.87          |
| cap_wcs   | 5.00334      | 6.50334      | 5.75030              | 88.01          |

The clamps alone move with temperature and supply, by -1.1 to +1.6 fF over 0 to 70 C and by -0.6 to +0.7 fF between 0.9 and 1.1 V. That is at most 0.11 % of the 1.5 pF full scale. A csens load is exact only at 1.0 V and 27 C. With rh, the plate follows the capacitor corner by ±3 fF.

## 6. Limits of the model

The film is held at 27 C, so the film does not follow the bench temperature. Its permittivity has no loss, and the model has no hysteresis, no response time and no film leakage. The film has no process corner or mismatch. The slow and fast diode corners were not run, because they change only the kit's Schottky diode. The MOS and resistor corners were not run either, since neither reaches the sensor.
