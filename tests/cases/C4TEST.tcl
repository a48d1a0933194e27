cell C4TEST celement inputs 4 keeper on drive 1 np_gap 0.96
