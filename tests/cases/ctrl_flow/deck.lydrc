# hierachical
deep

# use 4 cpu cores
threads(4)
verbose(true)
