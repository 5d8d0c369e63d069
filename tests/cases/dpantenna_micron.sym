v {xschem version=3.4.8RC file_version=1.3}
K {type=diode
format="@spiceprefix@name @pinlist @model l=@l w=@w"
template="name=D1
model=dpantenna
l=0.78
w=0.78
spiceprefix=X
"
}
