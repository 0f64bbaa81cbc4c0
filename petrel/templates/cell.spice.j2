* {{ cell }}, written by petrel from {{ source }}
.subckt {{ cell }} {{ ports | join(" ") }}
{% for d in devices -%}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} {{ d.model }} w={{ "%g" | format(d.w) }} l={{ "%g" | format(d.l) }}
{% endfor -%}
.ends {{ cell }}
