cell FILL1 fill sites 1
