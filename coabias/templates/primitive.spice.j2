* {{ cell }}, schematic written by coabias from primitive.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for m in transistors -%}
X{{ m.name }} {{ m.drain }} {{ m.gate }} {{ m.source }} {{ m.body }} sky130_fd_pr__{{ m.model }} w={{ "%g" | format(m.w / 1000) }} l={{ "%g" | format(m.l / 1000) }}
{% endfor -%}
.ends {{ cell }}
