cell C2X1 celement inputs 2 roles {both both} keeper on gated off drive 1
