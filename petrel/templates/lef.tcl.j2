if {[catch {
    drc off
    snap internal
    gds read {{ gds }}
    load {{ cell }} -silent
    select top cell
    property LEFclass BLOCK

    # floorplan box
    box values {{ um(box.x0) }} {{ um(box.y0) }} {{ um(box.x1) }} {{ um(box.y1) }}
    property FIXED_BBOX [box values]

    # pins
{% for port in ports %}
    port {{ port.name }} index {{ port.number }}
    port {{ port.name }} class {{ port.direction }}
    port {{ port.name }} use {{ port.use }}
{% endfor %}
    # port only prints a message for a label it cannot find, so every pin is read back
{% for port in ports %}
    if {[list [port {{ port.name }} index] [port {{ port.name }} class] [port {{ port.name }} use]] ne [list {{ port.number }} {{ port.direction }} {{ port.use }}]} {
        error "{{ port.name }} is no port of {{ cell }} in the GDS"
    }
{% endfor %}

    lef write {{ lef }} {{ options }}
} message]} {
    puts stderr "magic: $message"
    exit 1
}
quit -noprompt
