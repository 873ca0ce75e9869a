# Demo datasheet

<!-- results -->

End.
