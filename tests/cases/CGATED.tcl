cell CGATED celement gated on keeper off
