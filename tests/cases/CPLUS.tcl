cell CPLUS celement names {A P} roles {both plus}
