cell TIE tie
