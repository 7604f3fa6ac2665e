"""Row hint of the vco_odd builder case"""

# The bias nfets sit in their own row under the ring. Each ring stage is a
# group of columns, its main inverters paired with the pfets above and its
# keepers between them. The feed-forward nfets of stage k sit with stage k + 1,
# whose outputs drive their gates. The stages run 3, 1, 2 with the output
# buffer beside stage 3, so only the nodes of stage 2 cross a whole stage.
# The header sits in the top row, right above the sources it feeds.
ROWS = [
    ["XMNBL", "XMNB", "XRDG", "XMNVI", "XMNLM"],
    ["XMNI2", "XMNI1", "XMNCB", "XMNCA",
     "XMNFa2", "XMNFb2", "XMNa3", "XMNb3", "XMNKa3", "XMNKb3",
     "XMNFa3", "XMNFb3", "XMNa1", "XMNb1", "XMNKa1", "XMNKb1",
     "XMNFa1", "XMNFb1", "XMNa2", "XMNb2", "XMNKa2", "XMNKb2"],
    ["XMPI2", "XMPI1", "XMPCB", "XMPCA", "XMPa3", "XMPb3", "XMPa1", "XMPb1", "XMPa2", "XMPb2"],
    ["XMPD", "XMPH"],
]
