# A record written by hand

It has no generated first line.
