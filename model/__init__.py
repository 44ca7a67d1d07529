# OPHID loop model
