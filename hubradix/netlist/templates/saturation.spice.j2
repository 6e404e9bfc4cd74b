{#- ---------------------------------------------------------------------------
    saturation.spice.j2   replicas that read VDSAT of the signal path
    --------------------------------------------------------------------------- -#}
* ===========================================================================
* Saturation replicas
* ===========================================================================
* Each replica is one finger of its device with the device's VGS, VDS and VSB
* copied from the circuit, so that the model's vdss can be read also where
* the extraction has renumbered the devices.
{%- for device in saturation %}
esat{{ device.name }}d  sat{{ device.name }}d  0  {{ device.drain }}  {{ device.source }}  1
esat{{ device.name }}g  sat{{ device.name }}g  0  {{ device.gate }}  {{ device.source }}  1
esat{{ device.name }}b  sat{{ device.name }}b  0  {{ device.bulk }}  {{ device.source }}  1
xsat{{ device.name }}  sat{{ device.name }}d  sat{{ device.name }}g  0  sat{{ device.name }}b  sg13_lv_{{ device.kind }} w={{ device.w | um }} l={{ device.l | um }} ng=1 m=1
{%- endfor %}
