if {[catch {
    drc off
    snap internal
    gds noduplicates true
{% for path in d.reads() %}
    gds read {{ path }}
{% endfor %}
    load {{ d.cell }} -silent
    cellname rename {{ d.cell }} {{ d.cell }}
    box 0 0 0 0

    # cells
{% for inst in d.instances %}
    box position {{ um(inst.x) }} {{ um(inst.y) }}
    getcell {{ inst.cell }} child 0 0
    identify {{ inst.name }}
{% endfor %}
    set children [cellname list children {{ d.cell }}]
{% for cell in d.cells() %}
    if {[lsearch -exact $children {{ cell }}] < 0} { error "{{ cell }} was not placed" }
{% endfor %}

    # wiring
{% for layer, r in d.paint %}
    box {{ um(r.x0) }} {{ um(r.y0) }} {{ um(r.x1) }} {{ um(r.y1) }}
    paint {{ layer }}
{% endfor %}

    # ports and probed nets
{% for l in d.labels %}
    box {{ um(l.rect.x0) }} {{ um(l.rect.y0) }} {{ um(l.rect.x1) }} {{ um(l.rect.y1) }}
    label {{ l.text }} c {{ l.layer }}
{% if l.port %}
    port {{ l.text }} make {{ l.port }}
{% endif %}
{% endfor %}

    select top cell
    gds write {{ gds }}
} message]} {
    puts stderr "magic: $message"
    exit 1
}
quit -noprompt
