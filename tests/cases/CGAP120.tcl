cell CGAP120 celement inputs 2 keeper on drive 1 np_gap 1.20
