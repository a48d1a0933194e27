cell CDRIVE4 celement drive 4
