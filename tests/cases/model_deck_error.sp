* Deck with an unknown model
v1 a 0 1
m1 a a 0 0 nokit_nfet w=1u l=1u
.control
op
print v(a)
.endc
.end
