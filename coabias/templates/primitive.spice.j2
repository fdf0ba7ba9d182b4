* {{ cell }}, schematic written by coabias from primitive.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for d in devices -%}
{% if d.kind == "mos" -%}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.body }} sky130_fd_pr__{{ d.model }} w={{ "%g" | format(d.w / 1000) }} l={{ "%g" | format(d.l / 1000) }}
{% else -%}
X{{ d.name }} {{ d.a }} {{ d.b }} {{ d.body }} sky130_fd_pr__{{ d.model }} l={{ "%g" | format(d.l / 1000) }}
{% endif -%}
{% endfor -%}
.ends {{ cell }}
