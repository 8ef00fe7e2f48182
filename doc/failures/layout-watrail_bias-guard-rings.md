# Generated guard rings in the bias layout

The first bias layout placed the 5 V NMOS devices box to box, so that neighbours shared one 0.29 um p-tap bar of their generated guard rings. It also asked for ring contacts on the top, bottom and right sides of xsl1. Both KLayout's deck and Magic's full rules refused the result.

The HVNTM that Magic writes around an MV n+ diffusion stops 0.185 um short of any p-tap. Across a shared 0.29 um bar the implants of the two devices were therefore 0.66 um apart, against 0.7 um in hvntm.2. Every shared bar in the pair row and in the small NMOS row failed. On xsl1 the corner contacts of the right side and of the top and bottom sides came 0.17 um apart, against 0.19 um in ct.2.

Every NMOS now has its own ring, 0.7 um from the next one, and the rings are joined by first metal along the bottom bars of the pair row and by li in the small row. The PMOS rings are not affected, because no HVNTM grows around an n-tap, so xmp1 and xmp2 still share a bar. The xsl1 source is tied to its ring through li, and a plain first-metal strip over the right bar joins the two VDDA bars of the start-up row.
