# a datasheet

Text without the sensor table's markers.
