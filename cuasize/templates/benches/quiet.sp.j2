{% include "benches/startup.sp.j2" %}
