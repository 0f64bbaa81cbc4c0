* {{ cell }}, written by petrel from {{ source }}
.subckt {{ cell }} {{ ports | join(" ") }}
{% for d in devices -%}
X{{ d.name }} {{ d.pins | join(" ") }} {{ d.model }}{% for key, value in d.params.items() %} {{ key }}={{ "%g" | format(value) }}{% endfor %}

{% endfor -%}
.ends {{ cell }}
