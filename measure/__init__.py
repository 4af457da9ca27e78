# Post-run measurements for the halrail testbenches
