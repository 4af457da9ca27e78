# Tests of the halrail measurements
