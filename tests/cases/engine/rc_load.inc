* load of the rc step deck
c1 out 0 2p
