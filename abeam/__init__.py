# abeam-drive measurements
