cell MGAP120 mutex np_gap 1.20
