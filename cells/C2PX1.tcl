cell C2PX1 celement inputs 2 names {A P} roles {both plus} keeper on gated off drive 1
