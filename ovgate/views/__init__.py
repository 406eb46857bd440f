"""Abstract views of the cell library written from the cell GDS (LEF)."""
