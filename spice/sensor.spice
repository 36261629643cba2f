* ==========================================================================
* sensor.spice: bench model of the polyimide humidity sensor
* ==========================================================================

* Bench sensor only, never part of the macro. The film is a behavioural
* capacitor and the pad around it is made of kit devices.

.subckt sensor SENSE VSS VDDA params: rh=50 csens=0

* --------------------------------------------------------------------------
* Film constants
* --------------------------------------------------------------------------

* The film is held at 27 C whatever the bench temperature, so only the
* pad's diodes move with temperature.
.param gas_constant  = 8.314462618
.param film_kelvin   = 300.15
.param eps_polyimide = 3.3
.param eps_water     = 78.0
.param phi_max       = 0.08
.param char_energy   = 2500
.param astakhov_n    = 1.0

* --------------------------------------------------------------------------
* Scaling to 5.0 pF at 10 %RH and 6.5 pF at 90 %RH
* --------------------------------------------------------------------------

* cesd is the charge of both ESD junctions over a 0 to 1.0 V swing at tt
* and 27 C, divided by the swing. cplate is TopMetal2 to substrate for an
* 80 um square pad, from the kit's Magic extraction rules.
.param cgeo          = 1.09513p
.param cfringe       = 1.1361p
.param cesd          = 53.94f
.param cplate        = 30.7f

* --------------------------------------------------------------------------
* Water uptake
* --------------------------------------------------------------------------

* Dubinin-Astakhov volume filling, phi = phi_max exp(-(A/E)^n) with the
* adsorption potential A = -RT ln(RH/100), after M. M. Dubinin, "The
* potential theory of adsorption of gases and vapors for adsorbents with
* energetically nonuniform surfaces", Chemical Reviews 60 (1960), and M.
* M. Dubinin and V. A. Astakhov, "Development of the concepts of volume
* filling of micropores in the adsorption of gases and vapors by
* microporous adsorbents", Bulletin of the Academy of Sciences of the
* USSR, Division of Chemical Science 20 (1971). With n = 1 it is the power
* law RH^beta with beta = RT/E of "A CMOS Humidity Sensor for Passive RFID
* Sensing Applications", Section 2, Equation (2).
.func adsorption_potential(x) {-gas_constant*film_kelvin*ln(x/100)}
.func water_fraction(x)       {phi_max*exp(-pow(adsorption_potential(x)/char_energy, astakhov_n))}

* --------------------------------------------------------------------------
* Film permittivity
* --------------------------------------------------------------------------

* Looyenga mixing, eps^(1/3) = (1 - phi) eps_pi^(1/3) + phi eps_w^(1/3),
* after H. Looyenga, "Dielectric constants of heterogeneous mixtures",
* Physica 31 (1965), as used in "A CMOS Humidity Sensor for Passive RFID
* Sensing Applications", Section 2, Equation (1).
.func eps_mix(p) {pow((1-p)*pow(eps_polyimide, 1/3) + p*pow(eps_water, 1/3), 3)}

* --------------------------------------------------------------------------
* Film capacitance
* --------------------------------------------------------------------------

* A tester load (csens > 0) sets the total at SENSE. The plate is taken at
* the bench's capacitor corner so that the total holds at every corner.
.param film_cap = {csens > 0 ? csens - cesd - cplate*cap_cpara : cgeo*eps_mix(water_fraction(rh)) + cfringe}

* --------------------------------------------------------------------------
* Devices
* --------------------------------------------------------------------------

* The kit's bondpad subcircuit is an empty placeholder, so the pad plate
* is a cparasitic instead.
Cfilm    SENSE VSS {film_cap}              $ bench sensor, scaled to the totals above
Xplate   SENSE VSS cparasitic c={cplate}   $ 80 um square TopMetal2 pad
Xesd_vss VDDA SENSE VSS diodevss_2kv       $ ground clamp, the kit's 2 kV cell
Xesd_vdd VDDA SENSE VSS diodevdd_2kv       $ supply clamp, the kit's 2 kV cell

.ends sensor
