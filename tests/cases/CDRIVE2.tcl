cell CDRIVE2 celement drive 2
