* {{ label }}: the kit's {{ source }} with the map's switches set, written by umfit map
{% for line in lines %}
{{ line }}
{% endfor %}
