{# ===========================================================================
   nmcnr.spice.j2   Three-stage amplifier, nested Miller with nulling resistor
   =========================================================================== #}
{# ---------------------------------------------------------------------------
   Device lines
   --------------------------------------------------------------------------- #}
{% macro mos(kind, name, drain, gate, source, bulk) %}
{% set size = device(name, kind) %}
{{ ("x" ~ name)|column(6) }}{{ drain|column(6) }}{{ gate|column(6) }}{{ source|column(5) }}{{ bulk|column(5) }}sg13_lv_{{ kind }} {{ size|sized }}
{%- endmacro %}
{% macro nmos(name, drain, gate, source, bulk) %}{{ mos("nmos", name, drain, gate, source, bulk) }}{% endmacro %}
{% macro pmos(name, drain, gate, source, bulk) %}{{ mos("pmos", name, drain, gate, source, bulk) }}{% endmacro %}
{% macro cmim(name, plus, minus) %}
{% set size = device(name, "cmim") %}
{{ ("x" ~ name)|column(6) }}{{ plus|column(6) }}{{ minus|column(6) }}cap_cmim {{ size|sized }}
{%- endmacro %}
{% macro rppd(name, plus, minus, bulk) %}
{% set size = device(name, "rppd") %}
{{ ("x" ~ name)|column(6) }}{{ plus|column(6) }}{{ minus|column(6) }}{{ bulk|column(5) }}rppd {{ size|sized }}
{%- endmacro %}
{# ---------------------------------------------------------------------------
   Block
   --------------------------------------------------------------------------- #}
{# The first stage has its inputs the other way round from amp3 (INN on the
   mirror diode), because the second and output stages together invert here.
   V2 is the gate of M10, which Section 1 of "Improved Frequency Compensation
   Technique for Three-Stage Amplifiers" calls V3. #}
.subckt {{ cell }} {{ ports }}
{{ params }}
* bias
{{ nmos("mb1",  "IBIAS", "IBIAS", "VSS",  "VSS") }}
{{ nmos("mb2",  "pb",    "IBIAS", "VSS",  "VSS") }}
{{ pmos("mb3",  "pb",    "pb",    "VDD",  "VDD") }}
* first stage, inverting from INP
{{ nmos("m0",   "tail",  "IBIAS", "VSS",  "VSS") }}
{{ nmos("m1",   "d1",    "INN",   "tail", "VSS") }}
{{ nmos("m2",   "v1",    "INP",   "tail", "VSS") }}
{{ pmos("m3",   "d1",    "d1",    "VDD",  "VDD") }}
{{ pmos("m4",   "v1",    "d1",    "VDD",  "VDD") }}
* second stage, non-inverting through the M6 mirror
{{ pmos("m7",   "d6",    "v1",    "VDD",  "VDD") }}
{{ nmos("m6",   "d6",    "d6",    "VSS",  "VSS") }}
{{ nmos("m5",   "v2",    "d6",    "VSS",  "VSS") }}
{{ pmos("m8",   "v2",    "pb",    "VDD",  "VDD") }}
* output stage, inverting
{{ nmos("m9",   "OUT",   "IBIAS", "VSS",  "VSS") }}
{{ pmos("m10",  "OUT",   "v2",    "VDD",  "VDD") }}
* compensation
{{ cmim("cc1",  "v1",    "OUT") }}
{{ rppd("rc",   "v2",    "vr",    "VSS") }}
{{ cmim("cc2",  "vr",    "OUT") }}
.ends {{ cell }}
