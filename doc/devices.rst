Device constants
================

The estimator describes sg13_lv_nmos and sg13_lv_pmos by an effective
resistance, a gate capacitance and a drain capacitance, each per um of width.
``geslice devices`` fits them with ngspice for the typical and slow process
at four temperatures and writes them to ``tech/devices.toml``. The devices
have l = 130 nm, one finger (ng=1) and no ad, as, pd or ps, as in the
committed schematics, so the kit's model computes the diffusion from the
width.

Fit method
----------

``benches/devices.sp`` holds the fit for one process, supply and
temperature. Each constant is printed as ``name = value``, and a failed
measurement prints a line that starts with ``error:`` and ends the run with
exit code 1.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Key
     - Unit
     - Fit
   * - ``r_n_ohm_um``
     - ohm x um
     - Slope of the falling 50 % to 50 % delay of an inverter (nMOS 1 um, pMOS
       2 um) against its load, between ideal loads of 5 fF and 20 fF, times
       the nMOS width. The input is a straight ramp of 50 ps rail to rail
       (30 ps from 20 to 80 %), as in ``benches/skew.sp``.
   * - ``r_p_ohm_um``
     - ohm x um
     - The same for the rising output delay, times the pMOS width.
   * - ``c_g_n_ff_um``, ``c_g_p_ff_um``
     - fF/um
     - Gate charge over swing of a 1 um device. The gate is moved across the
       full supply while source, drain and bulk stay at the device rail (VSS
       for the nMOS, VDD for the pMOS).
   * - ``c_d_n_ff_um``, ``c_d_p_ff_um``
     - fF/um
     - Drain charge over swing of a 1 um device that is off, with gate, source
       and bulk at the device rail. The drain is moved across the full supply.

Charges are integrated from the current of the sweep source over its 50 ps
ramp and the 100 ps after it. Widths and load capacitors are read back from
the circuit, so the netlist holds each value once.

The deck does not set the corner, temperature or supply. For each run,
``geslice devices`` (``src/char.rs``) writes a small deck that sets
``.lib cornerMOSlv.lib mos_tt`` or ``mos_ss``, ``.temp`` and ``.param vdd``
and includes the bench. Its ``.control`` block runs from the included file.

Runs
----

The fit is run at the supplies of the specification corners. A change with
temperature is therefore always taken at one process and supply.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Process
     - Supply
     - Temperatures
   * - tt
     - 1.20 V
     - -40, 27, 125 and 150 C
   * - ss
     - 1.08 V
     - -40, 27, 125 and 150 C

Each run has its own folder ``build/devices/PROCESS_TEMP/`` (for example
``tt_m40``), which holds a copy of the kit's ``.spiceinit``, the run's deck
``devices_run.sp`` and its log ``ngspice.log``. Runs use one ngspice thread
and go in parallel, ``GESLICE_JOBS`` at a time (default: the core count).
``tech/devices.toml`` is replaced as a whole and only when all eight runs
succeed. A failed run, a missing ngspice, a missing ``PDK_ROOT`` or a value
that was not printed stops the fit with an error that names the deck, the
run and the cause, and the file is left as it was.

File format
-----------

The first line of ``tech/devices.toml`` names its generator. Each run gives
one ``[[fit]]`` table with the keys ``deck``, ``run``, ``process``, ``vdd``
and ``temp``, followed by the six constants with five significant digits.
``Devices::load`` in ``src/tech.rs`` refuses an unknown or missing key, a
constant or supply that is not finite and positive, and a process and
temperature given twice. ``Devices::at`` returns the fit of one process and
temperature, or an error that names both and the file.

Fitted values
-------------

The values below are those of the run of ``benches/devices.sp`` with
ngspice-45 on 2026-12-20 (``geslice devices, ngspice-45, 2026-12-20``).

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 12 12 12 12 11 11

   * - Process
     - Supply (V)
     - Temp (C)
     - r_n (ohm x um)
     - r_p (ohm x um)
     - c_g_n (fF/um)
     - c_g_p (fF/um)
     - c_d_n (fF/um)
     - c_d_p (fF/um)
   * - tt
     - 1.20
     - -40
     - 1589.4
     - 3031.9
     - 1.6947
     - 1.4290
     - 0.90632
     - 0.74482
   * - tt
     - 1.20
     - 27
     - 1643.5
     - 3216.5
     - 1.6863
     - 1.4264
     - 0.91157
     - 0.74982
   * - tt
     - 1.20
     - 125
     - 1804.7
     - 3333.1
     - 1.6838
     - 1.4310
     - 0.92376
     - 0.76107
   * - tt
     - 1.20
     - 150
     - 1852.5
     - 3338.9
     - 1.6849
     - 1.4336
     - 0.92813
     - 0.76482
   * - ss
     - 1.08
     - -40
     - 2537.4
     - 4766.8
     - 1.5878
     - 1.3312
     - 0.93123
     - 0.77019
   * - ss
     - 1.08
     - 27
     - 2563.8
     - 5012.1
     - 1.5806
     - 1.3312
     - 0.93740
     - 0.77598
   * - ss
     - 1.08
     - 125
     - 2718.3
     - 5064.8
     - 1.5809
     - 1.3402
     - 0.95149
     - 0.78909
   * - ss
     - 1.08
     - 150
     - 2765.9
     - 5037.1
     - 1.5828
     - 1.3439
     - 0.95635
     - 0.79354

P/N ratio
---------

The equal-delay P/N width ratio is m = r_p / r_n. The table gives m from the
values above, with the nMOS width that matches a 1.24 um pMOS.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Process
     - Temp (C)
     - m
     - 1.24 um / m
   * - tt
     - -40
     - 1.908
     - 0.650 um
   * - tt
     - 27
     - 1.957
     - 0.634 um
   * - tt
     - 125
     - 1.847
     - 0.671 um
   * - tt
     - 150
     - 1.802
     - 0.688 um
   * - ss
     - -40
     - 1.879
     - 0.660 um
   * - ss
     - 27
     - 1.955
     - 0.634 um
   * - ss
     - 125
     - 1.863
     - 0.666 um
   * - ss
     - 150
     - 1.821
     - 0.681 um

Note that m is largest at 27 C for both processes.

``geslice size`` sizes each cell with the estimator on the tt, 27 C fit. The
unit pMOS is one full finger of the pMOS gate band (1.24 um), and the unit
nMOS is 1.24 um / m. Each width is rounded to 10 nm after sizing. The
HI-skew rule gives ``gs_invhs_1`` an nMOS of 0.32 um with the unit pMOS, and
the LO-skew rule gives ``gs_invls_1`` a pMOS of 0.62 um with an nMOS of
0.63 um.

Comparison with simulation
--------------------------

``tests/test_unit_fit.py`` compares the tt, 27 C constants with two separate
simulations at the same conditions. Each comparison must hold within a
factor of 1.33 either way, which a figure that is off by a factor of two
cannot meet. A missing ``tech/devices.toml`` or a missing tt, 27 C fit fails
the test.

The first comparison predicts the FO4 delay of the unit inverter
(wn = 0.63 um, wp = 1.24 um) from the constants. The falling delay is
r_n / wn x (4 C_in + C_par) with C_in = c_g_n wn + c_g_p wp and
C_par = c_d_n wn + c_d_p wp, and the rising delay uses r_p / wp. This is
tau (4 + p) of the estimator. ``tests/cases/unit_fo4.sp`` simulates the same
inverter driving four copies of itself, once from a 2 ps input step and once
from the 30 ps ramp of the benches. The figures are from the pytest runs of
2026-12-20 with ngspice-45.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Edge
     - Predicted (ps)
     - Step (ps)
     - Ratio
     - Ramp (ps)
     - Ratio
   * - Falling output
     - 33.47
     - 37.49
     - 0.893
     - 49.72
     - 0.673
   * - Rising output
     - 33.28
     - 36.76
     - 0.905
     - 48.66
     - 0.684

The step comparison passes. The ramp comparison fails and is kept as a listed
miss (``plan:case:fo4_ramp`` in ``signoff/pending``, an expected failure in
pytest). The slope fit gives the delay that each added femtofarad of load
costs, but not the delay that the input ramp adds at any load, which is the
about 12 ps between the step and ramp columns. The estimator has no term for
the input ramp, so its delays in ps are those of a step input.

The second comparison bisects the nMOS width of the unit inverter for equal
rise and fall delay in the same FO4 arrangement (``tests/cases/unit_pn.sp``,
10 nm steps). In the same pytest run it found 0.65 um, a P/N ratio of 1.908,
against m = 1.957 from the fit, a ratio of 1.026. With n and p swapped, the
fit would read 0.27 of the bisection. This test passes.
