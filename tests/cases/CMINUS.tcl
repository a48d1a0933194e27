cell CMINUS celement names {A M} roles {both minus}
