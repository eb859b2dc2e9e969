# No corner
kind = "analog"
