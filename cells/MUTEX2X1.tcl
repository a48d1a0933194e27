cell MUTEX2X1 mutex
