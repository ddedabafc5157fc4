"""Device and connection primitives: each one typed function returning a geom.Primitive."""
