cell TIE tie np_gap 0.96
