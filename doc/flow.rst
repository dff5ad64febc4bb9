Logic flow
==========

hw_logic (the synchronisers, the Manchester decoder and the identifier
correlator) is taken through the stock OpenROAD-flow-scripts flow for the
sky130hd standard cells, from synthesis to detailed routing and the final
report, at the 32.768 kHz bench clock. The routed design is then timed again
in OpenSTA at a slow and a fast corner with a 5 % derate, and the script
prints the violation count and the slack at each corner.

Running the flow
----------------

You run the flow with ``make flow`` or directly::

    python3 flow/run_flow.py

The script reads its sources from rtl/ (hw_sync.sv, hw_manchester.sv,
hw_correlator.sv and hw_logic.sv), the flow settings from flow/config.mk and
the constraints from flow/constraint.sdc. It works in build/flow/, or in the
folder that ``$SIGNOFF_DIR`` names when signoff runs it as the ``flow``
bench, and empties the flow's folders there first so that no report of an
earlier run is read. Nothing of the flow is copied into the repository. A run
takes about 3 minutes, and under 4 minutes of CPU, on two threads. To try
another set of sources with the same top, give them with ``--rtl FILE ...``.

Detailed routing uses a fixed seed (``OR_SEED``), so a second run on the same
sources gives the same layout and the same figures.

The flow's ``make lvs`` is not run, because it fails as installed on these
machines. The script says so in its output.

The script prints these figures, and exits non-zero when the flow fails, a
report or log is missing, or a figure cannot be read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - violations
     - detailed-route DRC violations plus antenna violations after routing
   * - slack_slow_ns
     - worst of setup and hold slack at the slow corner
   * - slack_fast_ns
     - worst of setup and hold slack at the fast corner
   * - setup_slack_CORNER_ns, hold_slack_CORNER_ns
     - the two slacks behind each of the above
   * - cells, cell_area_um2
     - standard cells without fill and tap cells, and their area
   * - die_area_um2
     - die area

The DRC count is read from the router's report and must agree with the
count in its log and in the flow's metrics. The antenna count is read from
the last antenna check in the routing log, because its report file stays
empty when every net passes, and must agree with the metrics.

Corners and timing
------------------

The flow repairs timing at both corners at once (``CORNERS = slow fast``)
with a hold margin of 0.2 ns. The script then loads one corner at a time in
OpenROAD, extracts the routed wires with the kit's OpenRCX rules for that
corner, applies ``set_timing_derate -early 0.95 -late 1.05`` and reads the
worst slacks. A clock or endpoint that ``check_setup`` reports as
unconstrained fails the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Extraction rules
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - max (calibre)
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - min (calibre)

Both corners are taken at -40 C. The hot libraries at the same supplies
(ss_100C_1v60 and ff_100C_1v95) were timed on an earlier layout of the same
RTL and gave 0.17 ns more setup slack at the slow corner and 0.013 ns more
hold slack at the fast one.

Constraints
-----------

CLK is a 32.768 kHz clock (period 30517.578 ns) with 1 ns of setup and
0.1 ns of hold uncertainty. Every input is driven by a sky130_fd_sc_hd__buf_2
and every output drives 20 fF.

.. list-table::
   :header-rows: 1

   * - Port
     - Source
     - Constraint
   * - DIN, RDY
     - the slicer and the precharge timer, unrelated to CLK
     - 10 ns to the first synchroniser flop, no hold check
   * - RST_N
     - the host, asserted and released at any time
     - 10 ns to every reset pin, no removal check
   * - ID[15:0]
     - static pins
     - 10 ns to the first flop, no hold check
   * - WAKE, BIT, BIT_VALID
     - a consumer clocked by CLK
     - output delay of 20 % of the period (max) and 0 (min)

DIN and RDY each pass through a two-flop synchroniser, so a clocked input
budget would mean nothing for them. The 10 ns bound (``set_max_delay
-ignore_clock_latency``) keeps the wire and buffers into the first stage
short, which leaves the synchroniser nearly a whole period to settle. ID is
held while the receiver listens and is given the same bound.

RST_N has no reset synchroniser, and its release is not timed against CLK.
This is safe for this logic because at the first clock edge after the release
every flop other than a synchroniser's first stage loads its reset value
again. The synchronised RDY stays low for those edges and holds the decoder
and the correlator idle, so a flop that leaves reset one edge late ends in
the same state as the others. A change of the RTL that breaks this property
needs a reset synchroniser.

The paths from the falling-edge flops of the DIN synchroniser into the
decoder have half a period, which is far more than they need.

Results
-------

The figures below were printed by::

    signoff sim signoff/homingwake.toml flow

which runs ``python3 flow/run_flow.py`` on hw_logic as it stands in rtl/.
It took 160 s of wall time and 220 s of CPU. The whole sign-off run on
commit 73d71e7 printed the same violations and slacks, since the flow's
seed is fixed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells (without fill and tap)
     - 476, of which 66 are flip-flops
   * - Cell area
     - 4867 um2
   * - Die
     - 121.85 um by 121.85 um (37 % utilisation with tap cells)
   * - Violations (DRC and antenna)
     - 0
   * - Setup slack, slow
     - 7.891 ns
   * - Hold slack, slow
     - 0.761 ns
   * - Setup slack, fast
     - 9.426 ns
   * - Hold slack, fast
     - 0.159 ns
   * - slack_slow_ns
     - 0.761 ns
   * - slack_fast_ns
     - 0.159 ns

The setup slack is set by the 10 ns input bound (ID[14] to the WAKE flop at
the slow corner). The worst register-to-register setup slack is about
15.2 us, on a half-period path from the falling-edge synchroniser. The worst
hold slack is in the decoder's history shift register at the fast corner.
