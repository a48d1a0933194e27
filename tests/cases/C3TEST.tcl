cell C3TEST celement inputs 3
