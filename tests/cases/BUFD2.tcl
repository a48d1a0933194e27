cell BUFD2 buffer drive 2
