"""sabagc receive lane: benches, measurements and the lane's model."""
