+ w=1 l=20
