.. ==============================================================================
.. transient_steps.rst  Maximum transient step of each bench
.. ==============================================================================

Transient step record
=====================

1. Rule
-------

Each transient bench runs with the largest maximum step at which a typical
run with one sample gives the same figure as the bench's former step within
a tenth of the row's margin. The margin is the distance from the former
figure to the limit. A step that fails the rule is not taken even where a
larger one happens to pass, because the figures do not move monotonically
with the step.

2. Runs
-------

Every run below is ``signoff sim signoff/aloholdr.toml BENCH --corner tt``
on a copy of commit d5cbbe1 with only the ``tran`` line of the bench
changed, one ngspice process on one core, timed by ``/usr/bin/time``. The
trim bench ran ``--samples 2 -j 1`` (the command needs two samples or none),
and its figures are those of sample 1. The amplifier was the extracted core
of that commit, before the OTA's hold load was added. The CPU column is
user time in seconds for the whole bench.

The table gives each bench's figure at each step tried, the tolerance (a
tenth of the margin) and the step taken.

===========  ==================  =========  =========  =========  =========  ==========
Bench        Figure              Step       Figure     Change     CPU, s     Tolerance
===========  ==================  =========  =========  =========  =========  ==========
settle       error_mv            20 ps      0.0017     former     117.4      0.20
settle       error_mv            100 ps     0.0035     0.0018     31.7
settle       error_mv            200 ps     0.0043     0.0026     20.2
settle       error_mv            500 ps     0.0037     0.0020     10.7       taken
function     error_mv            20 ps      1.591      former     146.4      0.231
function     error_mv            50 ps      1.386      0.205      71.7
function     error_mv            70 ps      1.735      0.144      55.1       taken
function     error_mv            100 ps     1.334      0.258      34.7       fails
function     error_mv            200 ps     1.221      0.370      21.2       fails
function_tt  error_mv            20 ps      2.182      former     220.8      0.172
function_tt  error_mv            30 ps      2.176      0.006      166.5
function_tt  error_mv            40 ps      2.185      0.003      133.6      taken
function_tt  error_mv            50 ps      1.980      0.202      104.0      fails
function_tt  error_mv            100 ps     1.933      0.249      53.1       fails
power        track_mw            20 ps      2.4055     former     91.7       0.459
power        track_mw            50 ps      2.4054     0.0001     43.6
power        track_mw            100 ps     2.4056     0.0001     24.8
power        track_mw            200 ps     2.4058     0.0003     17.4
power        track_mw            500 ps     2.4059     0.0004     9.9        taken
powerdown    current_ua          20 ps      0.1259     former     81.1       0.187
powerdown    current_ua          100 ps     0.1232     0.0027     21.2
powerdown    current_ua          200 ps     0.1210     0.0049     13.2
powerdown    current_ua          500 ps     0.1206     0.0053     9.2        taken
trim         offset_after_mv     10 ps      0.6441     former     605.7      0.086
trim         offset_after_mv     100 ps     0.6423     0.0018     78.0
trim         offset_after_mv     200 ps     0.6404     0.0037     49.5
trim         offset_after_mv     500 ps     0.6415     0.0026     39.2       taken
model        held_error_mv       20 ps      0.312      former     170.4      0.169
model        held_error_mv       100 ps     0.436      0.124      121.4      taken
model        held_error_mv       200 ps     0.039      0.274      127.8      fails
model        held_error_mv       500 ps     0.434      0.122      118.1
startup      first_error_mv      20 ps      0.0071     former     529.9      0.20
startup      first_error_mv      100 ps     0.0023     0.0048     122.0
startup      first_error_mv      200 ps     0.0079     0.0008     78.9
startup      first_error_mv      500 ps     0.0083     0.0012     53.6       taken
===========  ==================  =========  =========  =========  =========  ==========

The startup bench was studied on commit df8944c, after its common-mode
mend, with the OTA's hold load and the rest of the core as in the other
runs. Its other figures held too: time_ns read 145.9 ns at every step
(tolerance 5.4 ns), and first_common_mv moved from 13.15 mV by at most
0.40 mV (tolerance 3.7 mV). Three other runs shared the machine during the
20 ps run, which leaves its user time as it is but not its wall time.

The trim ranges moved by at most 0.004 mV at every step tried, against a
tolerance of 0.29 mV. The trim bench's former step was the default of its
``.tran 10p 720n`` line, 10 ps. The model bench's step is that of its
whole-circuit run (benches/model_steps.sp). Its block decks keep their own
steps.

3. Recheck on the extracted leaves
----------------------------------

Once sampler, inswitch, bias and clkgen were drawn, each bench ran again at
tt on commit a985cc2 with all five leaves extracted and their add-backs
appended, once at its former step and once at the step taken, on two
copies of that commit that differ only in the ``tran`` lines. The runs
were ``signoff sim signoff/aloholdr.toml BENCH --corner tt``, the trim
bench with ``--samples 2 -j 1`` and its figures from sample 1. Up to
sixteen such runs shared the machine's eight cores, which leaves the user
times below as they are but not the wall times. The table gives each
bench's figure at both steps, the change and the tolerance, a tenth of the
margin of the former step's figure.

===========  ===============  ======  ========  ======  ========  ======  =========  ==========
Bench        Figure           Former  Figure    Taken   Figure    Change  Tolerance  CPU, s
                              step                                                   former,
                                                                                     taken
===========  ===============  ======  ========  ======  ========  ======  =========  ==========
settle       error_mv         20 ps   0.0012    500 ps  0.0032    0.0020  0.200      379, 36
function     error_mv         20 ps   1.479     70 ps   1.258     0.221   0.242      405, 121
function_tt  error_mv         20 ps   2.442     40 ps   2.453     0.012   0.146      641, 253
power        track_mw         20 ps   2.609     500 ps  2.609     0.000   0.439      277, 30
powerdown    current_ua       20 ps   0.1312    500 ps  0.1261    0.0051  0.187      246, 24
trim         offset_after_mv  10 ps   1.2108    500 ps  1.2172    0.0063  0.029      1104, 67
model        held_error_mv    20 ps   0.0306    100 ps  0.0742    0.0436  0.197      494, 276
startup      first_error_mv   20 ps   0.0076    500 ps  0.0063    0.0013  0.199      741, 76
===========  ===============  ======  ========  ======  ========  ======  =========  ==========

Every step taken keeps its figure within the tolerance, so no step was
changed. The function bench comes closest, 0.221 against 0.242 mV. The
trim ranges moved by at most 0.003 mV (tolerance 0.32 mV), and the startup
bench's time_ns read 145.9 ns at both steps.
