{# ===========================================================================
   proposed.spice.j2   Three-stage amplifier, single-capacitor compensation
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
.subckt {{ cell }} {{ ports }}
{{ params }}
* bias
{{ nmos("mb1",  "IBIAS", "IBIAS", "VSS",  "VSS") }}
{{ nmos("mb2",  "pb",    "IBIAS", "VSS",  "VSS") }}
{{ pmos("mb3",  "pb",    "pb",    "VDD",  "VDD") }}
* first stage
{{ nmos("m0",   "tail",  "IBIAS", "VSS",  "VSS") }}
{{ nmos("m1",   "d1",    "INP",   "tail", "VSS") }}
{{ nmos("m2",   "v1",    "INN",   "tail", "VSS") }}
{{ pmos("m3",   "d1",    "d1",    "VDD",  "VDD") }}
{{ pmos("m4",   "v1",    "d1",    "VDD",  "VDD") }}
* second stage
{{ nmos("m5",   "v2",    "IBIAS", "VSS",  "VSS") }}
{{ pmos("m6",   "v2",    "v1",    "VDD",  "VDD") }}
* output stage
{{ nmos("m7",   "OUT",   "IBIAS", "VSS",  "VSS") }}
{{ pmos("m8",   "OUT",   "v2",    "VDD",  "VDD") }}
* auxiliary loop
{{ pmos("m9",   "v3",    "pb",    "VDD",  "VDD") }}
{{ pmos("m10",  "d10",   "v2",    "VDD",  "VDD") }}
{{ nmos("m11",  "d10",   "d10",   "VSS",  "VSS") }}
{{ nmos("m12",  "v3",    "d10",   "VSS",  "VSS") }}
* compensation and damping branch
{{ cmim("cc",   "v1",    "v3") }}
{{ rppd("rd",   "v3",    "vx",    "VSS") }}
{{ cmim("cd",   "vx",    "VSS") }}
* DC path of V3
{% for segment in range(1, 7) %}
{{ rppd("rb" ~ segment, "v3" if segment == 1 else "nb" ~ (segment - 1), "pb" if segment == 6 else "nb" ~ segment, "VSS") }}
{% endfor %}
.ends {{ cell }}
