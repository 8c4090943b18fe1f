# Array: the top spine crossed the split columns

The first met5 spine of the top plate ran straight across the two split
columns, over the bit 5 plates, which gave bit 5 +0.05 LSB. The spine now
bridges over the ring row there, and bit 5 reads 0.03 LSB.
