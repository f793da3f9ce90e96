* cella: a leaf cell for the reader's test
.subckt cella a b
r1 a b 1k
.ends cella
