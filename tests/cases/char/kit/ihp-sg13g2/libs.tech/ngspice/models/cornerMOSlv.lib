* stand-in for the kit's model library in deck tests
