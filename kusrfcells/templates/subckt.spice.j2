* {{ cell.name }}: written by {{ generator }} from kusrfcells.cells; edit the Python, not this file
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for device in cell.devices -%}
X{{ device.name }} {{ device.nodes | join(" ") }} {{ device.model }}{% for key, value in device.params %} {{ key }}={{ value }}{% endfor %}
{% endfor -%}
.ends {{ cell.name }}
