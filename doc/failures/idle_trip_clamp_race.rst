Idle trip against the clamp at ff_hot
=====================================

At idle at ff_hot the step trip after trim sat 8 mV above the static trip on the nominal part
(122.1 mV in the CI run of 73218e9, static trip about 114 mV), and a report on mismatch sample
1 (code 14) gave 133.0 to 133.5 mV there, against at most 132 mV.

Cause
-----

At idle at ff_hot CTRL rests at 0.472 V. An overshoot of 112 to 136 mV steps it down by the
zero's drop, about 0.2 V, to 0.26 to 0.30 V within 200 ns of the edge, and the integrator's
ramp then takes it lower. With the clamp at 0.30 V, CTRL met the clamp 110 to 155 ns
after the edge, while the comparator decides 240 to 440 ns after the edge near its
threshold. From then on FB is not held, the sensed current decays with the time constant
CINT (RZ + R1‖R2), and whether OVP rises depends on the node charge gathered before. Steps of
114 to 122 mV raised no OVP within 6 us on the nominal part.

These runs used ``trim.step_run`` outside signoff at ff_hot with code 13, on revision b290ba3
with the comparator and the DAC extracted. The project's bench did not reproduce the report's
figure on sample 1. ``idle_trip`` read 117.2 mV there, with the comparator deciding 246 to
282 ns after the edge for 126 to 134 mV steps, and 116.4 to 127.6 mV on samples 1 to 6
(``signoff sim signoff/narsen.toml idle_trip --samples 6`` on revision 3701fd3).

Attempts
--------

Each ran on a copy of the circuit, with the comparator and the DAC extracted and the other
leaves schematic.

1. A bypass across the zero: a comparator on CTRL against 0.33 V drove an nMOS from CZ to
   CTRL. When it closed it pulled CZ, and through CINT FB, down by about 70 mV, and it opened
   and closed again within 1 us, so it was not kept.
2. The clamp moved to 0.24 V, the sinks unchanged. The idle trip at ff_hot fell from between
   122 and 124 mV to below 114 mV, but XM10 would keep under 10 mV over its saturation voltage
   at the clamp at ff_hot.
3. Sinks of 31.2/10 um with the clamp at 0.24 V. ``ctrl_range`` read 113.2 mV at idle at
   ff_hot and ``idle_trip`` 111.9 to 113.9 mV on the six samples, but the static trip shift
   at ss_cold rose from 2.57 to 2.97 mV against at most 3 mV. The wider sink runs nearer weak
   inversion, where its current follows VDS more.

Fix
---

XM10 and XM11 are 31.2/12 um a side (gm/ID 11.8 at 2 uA at tt), so their saturation voltage
at ff_hot falls from 0.231 to 0.182 V (lone devices at 2 uA, DC), and the clamp moves from ten
R1 units to eight (0.24 V). With CTRL held at 0.24 V, XM10 keeps 81 / 94 / 57 mV over its saturation voltage
(tt / ss_cold / ff_hot, block bench ``cmp_static``, schematic), where the 0.30 V clamp left
92 / 104 / 65 mV. Between CTRL at 0.446 and 1.276 V the sink's current moves by 43 / 39 /
32 nA, against 44 / 41 / 36 nA with 10.4/10 um (the same runs). XNB and XNS stay
one eighth of the sink (7.8/12 um). The matched nMOS row is 31.2 um tall and is tied to the
substrate below as well as above, because LU.b failed at the row's far end with ties on one
side only. The block grew from 6804 to 8958 um² (DRC clean, LVS match).

At idle at ff_hot the zero's step now leaves CTRL above the clamp, and only the integrator's
ramp reaches it, 0.37 to 1.3 us after the edge for 112 to 136 mV steps. Every step that trips
raises OVP before then, and FB is within 0.7 mV of its level 1 us after a 112 to 120 mV step
(runs as above, on sinks of 31.2/10 um). In the CI run of 40d82c7 ``ctrl_range`` reads
113.5 mV at idle at ff_hot and 2.45 mV of static shift at ss_cold, and ``idle_trip`` reads
111.5 to 115.0 mV on the six samples (comparator and DAC extracted).

The DC operating point of the idle deck at ff_hot then failed, and its 100 us fallback left the
47 nF rail at 1.48 V, which takes milliseconds to fall at idle. The same happened to the 47 nF
idle case of ``loop_loads``, and in the CI run of 89abf39 the first trim step of mismatch
sample 4 at tt and the model's response run at -20 C stopped with a timestep too small in
their fallback. ``benches/nodeset.spice`` now also hints the clamp's node K and the
pull-down's node PDN at 0 V, as they sit in regulation at every load. Each of these runs then
starts in regulation, the model's response run through its transient fallback.
