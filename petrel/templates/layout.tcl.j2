if {[catch {
    drc off
    snap internal
    load {{ d.cell }} -silent
    cellname rename {{ d.cell }} {{ d.cell }}
{% for key, dev in d.devices.items() %}
    box 0 0 0 0
    magic::gencell {{ dev.generator }} generated {% for k, v in dev.params.items() %}{{ k }} {{ v }} {% endfor %}

    select cell generated
    set device({{ key }}) [lindex [what -list] 2 0 1]
    delete
{% endfor %}

    # devices
{% for p in d.placements %}
    box position {{ um(p.x) }} {{ um(p.y) }}
    getcell $device({{ p.device }}) {% if p.rotation %}{{ p.rotation }} {% endif %}child 0 0
    identify {{ p.name }}
{% endfor %}

    # wiring, taps and wells
{% for layer, r in d.paint %}
    box {{ um(r.x0) }} {{ um(r.y0) }} {{ um(r.x1) }} {{ um(r.y1) }}
    paint {{ layer }}
{% endfor %}

    # ports
{% for l in d.labels %}
    box {{ um(l.rect.x0) }} {{ um(l.rect.y0) }} {{ um(l.rect.x1) }} {{ um(l.rect.y1) }}
    label {{ l.text }} c {{ l.layer }}
{% if l.port %}
    port {{ l.text }} make {{ l.port }}
{% endif %}
{% endfor %}

    select top cell
    writeall force
    gds write {{ gds }}
} message]} {
    puts stderr "magic: $message"
    exit 1
}
quit -noprompt
